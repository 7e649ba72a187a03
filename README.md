# okaloop

Okaloop is a second-order continuous-time delta-sigma modulator with a 3-bit flash quantizer on
SKY130, designed at transistor level. It converts a 1.25 MHz band at a 40 MHz clock or a 625 kHz band
at a 20 MHz clock (oversampling ratio 16 in both) with the same noise transfer function. The two modes
rest on constant-capacitance scaling: in the 20 MHz mode every conductance, transconductance and DAC
current in the loop halves while every capacitance stays put, so the loop response scales in frequency
and the power follows the clock. It serves the baseband of a duty-cycled radio receiver that wakes
for short bursts on a wide or a narrow channel.

## Block diagram

```
           R_in bank            R_12 bank            Rz bank + C2 (trim)
 inp/inn --/\/\--+--[int1: op-amp, C1 (trim)]--x1--/\/\--+--[int2: op-amp]--x2--+
                 |   (drawn and extracted)               |                     |
              DAC1 (7 push-pull units)                DAC2 (7 units)    [quantizer: ladder from
                 |                                       |               vrefp to vrefn, 7 comparators
                 +-------------- bit[6:0] ---------------+               averaging x2 with the taps,
                                   |                                     StrongARM and SR latches]
                                   ^                                           | rising edge
                                   +--- retiming registers (falling edge) <----+
                                                  |
                                                  +--> d[6:0]
 bias: constant-gm core with start-up and pd; V-to-I for the DAC reference, (vrefp - vrefn)/R_ref; ready
 start: registers freed on the first falling edge after ready, integrators 9 to 13 periods later
```

## Results

Every figure below comes from the whole sign-off (`.ci/run` on a clean clone, 2026-12-20, commit
a40e22c). The first integrator is simulated from its extracted layout; every other block is a
schematic with junction areas and estimated wire loads. Typical is tt, 1.8 V, 27 C; ss is 1.62 V with
high resistors and capacitors, ff 1.98 V with low ones. Rows that ask for both temperature ends run
at -40 and 85 C at each corner; the others run at -40 C (ss), 27 C (tt) and 85 C (ff). Rows marked
pending are listed with their reasons in `signoff/pending`.

| Row | Limit | tt | Worst over corners | Status |
|---|---|---|---|---|
| DC transfer at five levels, 40 MHz | 2% FS | 0.58% | typical only | met |
| DC transfer at five levels, 20 MHz | 2% FS | 0.58% | typical only | met |
| Loop-filter gain, 20 MHz at f against 40 MHz at 2f | 0.5 dB | 0.17 / 0.19 dB (-40 / 85 C) | 0.27 dB (ss, 85 C) | met |
| Loop-filter phase, the same comparison | 3 deg | 0.89 / 0.99 deg (-40 / 85 C) | 1.01 deg (ff, 85 C) | met |
| DC error at +-50% FS, 40 MHz | 2% FS | 0.45% | 0.67% (ss, ff) | met |
| DC error at +-50% FS, 20 MHz | 2% FS | 0.22% | 0.67% (ff) | met |
| DC error with mismatch, 40 MHz, 5 samples | 2% FS | 0.22 to 1.34% | | met |
| DC error with mismatch, 20 MHz, 5 samples | 2% FS | 0.45 to 1.12% | | met |
| Integrator swing, 40 MHz | 1 V | 0.74 V | 0.79 V (ff) | met |
| Integrator swing, 20 MHz | 1 V | 0.75 V | 0.78 V (ff) | met |
| Op-amp 1 phase margin, 40 / 20 MHz | 50 deg | 67.0 / 64.3 (85 C) | 62.4 / 59.5 (ff, 85 C) | met |
| Op-amp 2 phase margin, 40 / 20 MHz | 50 deg | 73.8 / 72.4 (85 C) | 68.0 / 66.5 (ff, 85 C) | met |
| Other loops (common-mode, bias V-to-I) | 45 deg | 53.6 (-40 C) | 50.9 (ff, 85 C) | met |
| Bias start-up | 1 us | 0.59 / 0.43 us (-40 / 85 C) | 0.82 us (ss, -40 C) | met |
| Wake-up, 40 MHz, zero input | 2 us | 1.50 / 1.53 us (-40 / 85 C) | 1.70 us (ss, -40 C) | met |
| Wake-up, stretch | 1 us | 1.50 / 1.53 us | 1.70 us (ss, -40 C) | stretch not met |
| Supply power, 40 MHz | 7 mW | 1.55 mW | typical only | met |
| Supply power, 20 MHz | 5 mW | 0.95 mW | typical only | met |
| Quantizer thresholds (own row) | 20 mV | 5 mV | 5 mV | met |
| Quantizer decision time (own row) | 3 ns | 1.10 ns | 1.88 ns (ss) | met |
| Full-scale matching, 30 samples (own row) | 0.33% FS, one sigma | 0.44% | | pending |
| DAC driver skew asymmetry (own row) | 100 ps | 34 ps | 42 ps (ss) | met |
| Drawn first integrator: DRC, LVS, op-amp 1 margin (extracted) | 50 deg | | 62.0 (ss, -40 C) | met, SIGNOFF PASS |
| Peak SNDR on the model, both modes | 58 dB | | | pending: no model yet |
| Model against extracted transistors | 1% FS | | | pending: no model yet |
| DWA logic bench, reset test and flow | | | | pending: no logic yet |

Every locked transistor row is met at every corner, temperature and mismatch sample it names. The
full-scale matching row, the project's own, stays pending at 0.44% of FS one sigma: the DAC units are
now its largest term, and the long DAC cells that meet it slow the DAC bias lines past the wake-up
row (see Design failures). The quantizer thresholds are measured without mismatch; on two mismatch
samples one outer comparator lay beyond the bench's 30 mV search, which stays on the pending list.
Outside the locked corners, the crossed-corner runs (see Crossed corners) find the full scale 4.05%
of FS high at ff, 1.62 V, 85 C with low passives, from the long reference copies; it is listed and not
mended yet.

The loop coefficients come from a behavioural sweep (see Loop coefficients, section Sweep): k2 = 0.80,
k1 = 1.68, k0 = 0.80, with an ideal peak SQNR of 62.2 to 63.3 dB over the trimmed RC range in both
modes. Every bench with the loop filter first finds its trim code from a replica of the first
integrator's RC at its corner (codes 0 to 15 over the corners; see Benches, section Trim search).
The 8192-sample transistor spectrum (`make spectrum`) has not been run.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V), -40 to 85 C |
| inp, inn | in | differential input, common mode 0.8 V; full scale (FS) 0.8 V differential |
| clk | in | 40 MHz or 20 MHz, 50% duty; the quantizer decides on the rising edge |
| half | in | 0 selects the 40 MHz mode, 1 the 20 MHz mode; changed only while pd is high |
| pd | in | 1 powers everything down, holds both integrators at zero and holds d[6:0] low |
| trim[3:0] | in | RC trim of C1 and C2 (0.76 to 1.36 of nominal in 4% steps, code 6 is nominal at tt), static |
| vrefp, vrefn | in | 1.1 V and 0.5 V references |
| d[6:0] | out | thermometer code of n ones, valid from the falling edge; it stands for (2n - 7)/7 of FS |

## Using it

Two commands set up and run everything on a fresh machine, from the repository's root:

    make typical    # draws the first integrator, then the modulator at typical: DC transfer at five levels, 40 MHz mode
    make test       # installs NumPy and pytest, then runs the tests of the project's own measurements

`.ci/run` installs what it uses, runs `make test`, builds the layout with `make layout`, then runs the
whole sign-off on every configuration in `signoff/` and prints the pending list.

The project needs the sign-off command `signoff` (installed on the design machines; `signoff help`
tells how it works), ngspice with the SKY130 kit under `$PDK_ROOT`, Magic and Netgen for the layout,
and Python 3. `signoff run signoff/okaloop.toml` runs every bench at the typical, slow and fast
corners and holds each figure to its limit; `signoff run signoff/integrator1.toml` checks the drawn
first integrator (DRC, LVS, extraction and its own margin row). The last line of each run is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, `signoff/pending`, with its reason.

Other targets: `make sweep` reruns the loop-coefficient sweep, `make crossed` runs each block's
shortest bench at the crossed corners (recorded in Crossed corners), `make layout-png` redraws
the layout picture, and `make spectrum` runs the 8192-sample transistor spectrum at typical in the
40 MHz mode (about six CPU hours, not run).

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits |
| layout/ | the Magic Tcl script that draws the first integrator from the kit's device generators |
| benches/ | one ngspice deck a bench, named as in the limits, and the modulator fixture |
| tools/ | the loop-coefficient sweep and the spectrum script |
| tests/ | tests of the benches' measurements and of the spectrum script; planted faults in tests/cases/ |
| signoff/ | the sign-off configurations, the locked limits, the pending list and the crossed-corner configuration |
| doc/ | Benches, Loop coefficients, Design review, Design failures, Crossed corners and the layout picture |
