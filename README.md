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
                 |                                       |               vrefp to vrefn, 7 comparators,
                 +-------------- bit[6:0] ---------------+               SR latches]
                                   ^                                           | rising edge
                                   +--- retiming registers (falling edge) <----+
                                                  |
                                                  +--> d[6:0]
 bias: constant-gm core with start-up and pd; V-to-I for the DAC reference, (vrefp - vrefn)/R_ref; ready
```

## Results

Every figure below comes from the whole sign-off (`.ci/run` on a clean clone, 2026-12-20) with the
circuits and benches of this commit. The first integrator is simulated from its extracted layout;
every other block is a schematic with junction areas and estimated wire loads. Typical is tt,
1.8 V, 27 C; ss is 1.62 V with high resistors and capacitors, ff 1.98 V with low ones. Rows that ask
for both temperature ends run at -40 and 85 C at each corner; the others run at -40 C (ss), 27 C (tt)
and 85 C (ff). Rows marked pending are listed with their reasons in `signoff/pending`.

| Row | Limit | tt | Worst over corners | Status |
|---|---|---|---|---|
| Loop-filter gain, 20 MHz at f against 40 MHz at 2f | 0.5 dB | 0.13 dB (85 C) | 0.13 dB (ff, 85 C) | met |
| Loop-filter phase, the same comparison | 3 deg | 2.55 / 3.20 deg (-40 / 85 C) | 4.00 deg (ss, 85 C) | pending |
| DC error at +-50% FS, 40 MHz | 2% FS | 0.45% | 0.67% (ss, ff) | met |
| DC error at +-50% FS, 20 MHz | 2% FS | 0.22% | 0.67% (ff) | met |
| DC error with mismatch, 40 MHz, 5 samples | 2% FS | 0.45 to 1.34% | | met |
| DC error with mismatch, 20 MHz, 5 samples | 2% FS | 0.45 to 1.56% | | met |
| Integrator swing, 40 MHz | 1 V | 0.76 V | 1.48 V (ss) | pending |
| Integrator swing, 20 MHz | 1 V | 0.75 V | 1.06 V (ss) | pending |
| DC transfer at five levels, 40 MHz | 2% FS | 0.58% | typical only | met |
| DC transfer at five levels, 20 MHz | 2% FS | 0.58% | typical only | met |
| Op-amp 1 phase margin, 40 / 20 MHz | 50 deg | 68.7 / 66.9 (85 C) | 63.8 / 62.1 (ff, 85 C) | met |
| Op-amp 2 phase margin, 40 / 20 MHz | 50 deg | 60.1 / 65.5 (85 C) | 54.9 / 60.7 (ff, 85 C) | met |
| Other loops (common-mode, bias V-to-I) | 45 deg | 60.8 (85 C) | 54.7 (ss, -40 C) | met |
| Bias start-up | 1 us | 0.33 us (85 C) | 0.47 us (ss, -40 C) | met |
| Wake-up, 40 MHz, zero input | 2 us | 5.18 / 1.40 us (-40 / 85 C) | 5.18 us (tt, -40 C) | pending |
| Supply power, 40 MHz | 7 mW | 2.28 mW | typical only | met |
| Supply power, 20 MHz | 5 mW | 1.36 mW | typical only | met |
| Quantizer thresholds (own row) | 20 mV | | no figure | pending |
| Quantizer decision time (own row) | 3 ns | | no figure | pending |
| Full-scale matching, 30 samples (own row) | 0.33% FS, one sigma | 0.63% | | pending |
| DAC driver skew asymmetry (own row) | 100 ps | 34 ps | 42 ps (ss) | met |
| Drawn first integrator: DRC, LVS, op-amp 1 margin (extracted) | 50 deg | 65.3 (-40 C) | 64.3 (ss, -40 C) | met, SIGNOFF PASS |
| Peak SNDR on the model, both modes | 58 dB | | | pending: no model yet |
| Model against extracted transistors | 1% FS | | | pending: no model yet |
| DWA logic bench, reset test and flow | | | | pending: no logic yet |

The quantizer rows print no figure because the comparator bench, now driven at the common mode that
op-amp 2 really delivers and 30 mV either side, finds decisions that are still low at 3 mV of
overdrive (comparator 2 in the 20 MHz mode at tt); the clean decisions take 0.58 to 0.69 ns at tt,
and the outer thresholds move up to 23 mV with the common mode 30 mV off. The wake-up row is met at
85 C (1.28 to 1.55 us) and missed at -40 C, where the pattern at zero input slips. The swing rows miss
at ss only, from a start transient before any input is applied. Each of these is described in
Design failures.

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
| pd | in | 1 powers everything down, shorts C1 and C2 and holds d[6:0] low |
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
