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

RESULTS_TABLE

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

    make typical    # the modulator at typical: DC transfer at five levels, 40 MHz mode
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
transistor spectrum at typical in the 40 MHz mode (about half an hour).

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits |
| benches/ | one ngspice deck a bench, named as in the limits |
| tools/ | the loop-coefficient sweep and the spectrum script |
| tests/ | tests of the scripts in tools/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the design review and the failure notes |
