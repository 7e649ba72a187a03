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
                 |                                       |                     |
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

Every figure below is simulated on the schematic (transistors with junction areas and estimated
wire loads; nothing is drawn or extracted yet) by `signoff sim` and `signoff run` on 2026-12-19, with
the benches and circuits of this commit. Typical is tt, 1.8 V, 27 C. The corner columns give the worst
value over tt, ss (1.62 V, -40 C) and ff (1.98 V, 85 C) and, where the row asks, over -40 and 85 C at
each. Rows marked pending are listed with their reasons in `signoff/pending`.

| Row | Limit | Typical | Worst over corners | Status |
|---|---|---|---|---|
| Loop-filter gain, 20 MHz at f against 40 MHz at 2f | 0.5 dB | 0.05 dB | 0.10 dB (ff, 85 C) | met |
| Loop-filter phase, the same comparison | 3 deg | 0.94 deg | 3.51 deg (ss, -40 C) | pending |
| DC error at +-50% FS, 40 MHz | 2% FS | 0.22% | 3.35% (ss) | pending |
| DC error at +-50% FS, 20 MHz | 2% FS | 0.45% | 3.35% (ss) | pending |
| DC error with mismatch, 40 MHz, 5 samples | 2% FS | 0.45 to 1.56% | | met |
| DC error with mismatch, 20 MHz, 5 samples | 2% FS | 0.45 to 2.01% | | pending |
| Integrator swing, 40 MHz | 1 V | 0.77 V | 1.74 V (ff, typical trim code) | pending |
| Integrator swing, 20 MHz | 1 V | 0.89 V | 1.70 V (ff, typical trim code) | pending |
| DC transfer at five levels, 40 MHz | 2% FS | 0.80% | typical only | met |
| DC transfer at five levels, 20 MHz | 2% FS | 0.80% | typical only | met |
| Op-amp 1 phase margin, 40 / 20 MHz | 50 deg | 79.2 / 81.4 | 75.2 / 76.2 (ss) | met |
| Op-amp 2 phase margin, 40 / 20 MHz | 50 deg | 58.4 / 63.2 | 56.6 / 61.1 (ff) | met |
| Other loops (common-mode, bias V-to-I) | 45 deg | 56.4 | -7.4 (bias V-to-I, ss, -40 C) | pending |
| Bias start-up | 1 us | 0.38 us | 4.0 us (ss, -40 C) | pending |
| Wake-up, 40 MHz | 2 us | 1.48 us | not settled in 8 us (ff, 85 C) | pending |
| Supply power, 40 MHz | 7 mW | 2.35 mW | typical only | met |
| Supply power, 20 MHz | 5 mW | 1.43 mW | typical only | met |
| Quantizer thresholds (own row) | 20 mV | 0.01 mV | 1.26 mV (ff) | met |
| Quantizer decision time (own row) | 3 ns | 0.58 ns | 2.55 ns (ss) | met |
| Peak SNDR on the model, both modes | 58 dB | | | pending: no model yet |
| Model against extracted transistors | 1% FS | | | pending: no model or layout yet |
| DWA logic bench, reset test and flow | | | | pending: no logic yet |

The loop coefficients come from a behavioural sweep (see Loop coefficients, section Sweep): k2 = 0.80, k1 = 1.60,
k0 = 0.70, with an ideal peak SQNR of 62.3 to 63.4 dB over the trimmed RC range in both modes. The
8192-sample transistor spectrum (`make spectrum`) has not been run: at the measured 4 s of CPU a clock
cycle it takes about nine hours.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V), -40 to 85 C |
| inp, inn | in | differential input, common mode 0.8 V; full scale (FS) 0.8 V differential |
| clk | in | 40 MHz or 20 MHz, 50% duty; the quantizer decides on the rising edge |
| half | in | 0 selects the 40 MHz mode, 1 the 20 MHz mode; changed only while pd is high |
| pd | in | 1 powers everything down, shorts C1 and C2 and holds d[6:0] low |
| trim[3:0] | in | RC trim of C1 and C2 (0.76 to 1.36 of nominal in 4% steps, code 6 is nominal), static |
| vrefp, vrefn | in | 1.1 V and 0.5 V references |
| d[6:0] | out | thermometer code of n ones, valid from the falling edge; it stands for (2n - 7)/7 of FS |

## Using it

Two commands set up and run everything on a fresh machine, from the repository's root:

    make typical    # the modulator at typical: DC transfer at five levels, 40 MHz mode (about 45 CPU minutes)
    make test       # the tests of the project's own scripts

`.ci/run` installs what the project uses, runs `make test`, then runs the whole sign-off on every
configuration in `signoff/` and prints the pending list.

The project needs the sign-off command `signoff` (installed on the design machines; `signoff help`
tells how it works), ngspice with the SKY130 kit under `$PDK_ROOT`, and Python 3 with NumPy and
pytest. `signoff run signoff/okaloop.toml` runs every bench at the typical, slow and fast corners and
holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, with its
reason.

Other targets: `make sweep` reruns the loop-coefficient sweep, and `make spectrum` runs the 8192-sample
transistor spectrum at typical in the 40 MHz mode (about nine CPU hours).

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits |
| benches/ | one ngspice deck a bench, named as in the limits |
| tools/ | the loop-coefficient sweep and the spectrum script |
| tests/ | tests of the scripts in tools/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the design review and the failure notes |
