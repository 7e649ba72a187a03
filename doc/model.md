# Real-number model

model/okaloop.sv is a timed real-number SystemVerilog model of the whole modulator for the chip's
simulations. It has the chip's ports and runs in Icarus (`iverilog -g2012`). Both integrators are
continuous states (op-amp 1's output and virtual ground, op-amp 2's output and the voltage on C2),
advanced exactly between events by the matrix exponential of the loop's linear equations with the
inputs held. The events are the clock edges, the DAC switching a register delay after the falling
edge, and any change of an input or control pin. The exponential is computed once for each distinct
interval and kept in a cache of 64 entries, so a clocked run costs a few matrix-vector products a
period. The equations are written at the head of the file: single-pole op-amps with their own gain
and bandwidth, Rz in series with C2, R_in, R_12 and the DAC currents per side, all in differential
volts.

The comparators decide on the rising edge against their own thresholds. The project's
modulator_logic (rtl/modulator_logic.sv and rtl/dwa.sv) takes the thermometer code on the falling
edge: d[6:0] is its registered thermometer code, and the DAC registers take its rotated units on the
same edge, so each DAC unit is driven by the DWA logic with its own current. pd shorts both
integrators and holds d low. After pd falls, ready rises after ready_delay, the registers run from
the next falling edge, and the integrators 9 to 13 periods later through the same divide-by-four
chain as the circuit. The DAC and threshold figures scale with vrefp - vrefn against 0.6 V.

Noise is on unless `+noise=0` is given. The input-referred noise (noise_input) is added to the
differential input as white noise held over each interval between events, with variance S / (2 dt)
for an interval dt, and each comparator adds its own normal draw of noise_quantizer at each decision.
Both come from .noise and block runs, so every noise figure is an estimate. The seed comes only from
`+seed=N`; with noise on and no seed the model stops.

## Ports and plusargs

| Pin | Direction | Description |
|---|---|---|
| inp, inn | in, real | input voltages; only inp - inn is used |
| clk | in | clock, rising edge decides |
| half | in | 0 for the 40 MHz parameters, 1 for the 20 MHz ones |
| pd | in | power-down |
| trim[3:0] | in | C1 and C2 scale with 14 + code units against the file's trim_code |
| vrefp, vrefn | in, real | reference; DAC currents and thresholds scale with the difference |
| d[6:0] | out | registered thermometer code |

| Plusarg | Meaning |
|---|---|
| +params=FILE | parameter file (required); the module parameter PARAMETERS_PLUSARG renames it |
| +seed=N | noise seed (required while noise is on) |
| +noise=0 | noise off |

The model has no corner numbers of its own. The parameter file has one `name = value [value ...]`
line per key, `#` comments and SI units, and every key must appear exactly once. A missing key, an
unknown key, a duplicate, a value that is not a number or a wrong count of values stops the model.
Suffix `_40` or `_20` is the mode. The keys are corner, sample, trim_code, c1, c2, register_delay,
ready_delay, and per mode r_in, r_12, r_z, opamp1_gain, opamp1_gbw, opamp2_gain, opamp2_gbw,
opamp1_offset, dac1_units (seven), dac2_units (seven), thresholds (seven), noise_input and
noise_quantizer. tests/cases/model_nominal.params holds the design values.

## Runner

tools/model_run.py compiles the model with benches/model_bench.sv and prints `name = number` lines.
The simulations run one at a time, on one core, as every bench of a sign-off does.

| Option | Runs | Figures |
|---|---|---|
| `--sndr` | a tone at bin 83 of 8192 at -6, -3, -2, -1.5, -1, -0.5 and 0 dBFS in each mode with one seed, then four seeds at each amplitude within 0.5 dB of that peak in 0.25 dB steps (none above 0 dBFS), 320 periods of settling, noise on | sndr40_db, sndr20_db (peak of the four seeds' mean power spectra, Hann window, 1.25 MHz and 625 kHz bands); sndr40_spread_db, sndr20_spread_db (largest less smallest single-seed figure at that peak) |
| `--dc` | the DC benches' timing (release at 0.1 us, ramps to +50% and -50% FS, 128-period windows), noise off | dcM.high_average, dcM.high_corrected, the same for low, x1 at each window's ends, dcM.error_pct |
| `--wander` | 13 DC levels from -70 to +70% FS, 256 periods settled, 1024 recorded, noise off | wanderM.LEVEL_pct |
| `--transfer` | DC levels from -70 to +70% FS in 5% steps, each ramped in from zero over 16 periods after the DC benches' hold, 4 periods settled, 128 averaged, noise off | transferM.LEVEL_average, transferM.error_pct |
| `--wakeup` | zero input in the 40 MHz mode, records from 0 to 5.3 us as in the wakeup bench, noise off | wakeup40.final, wakeup40.settle_us (32-period averages alone, no DAC current check) |

The corrected averages use tools/dc_correction.py, which is written to be applied to the transistor
runs as well. It adds (R_in C1 / T) times x1's change over the window, divided by the window's length
and FS, to the average. x1 is taken on the falling edge half a period before the window's first
record and on the one half a period after its last, which are the edges where the window's first
code enters the DAC registers and where the code after the window does.

## Results on the nominal parameters

| Run | Figure | CPU |
|---|---|---|
| `make model` (base seed 1) | peak SNDR of the mean spectrum of four seeds 62.4 dB at -1 dBFS (40 MHz, seeds 62.0 to 62.7), 62.1 dB at -1 dBFS (20 MHz, seeds 62.0 to 62.3), estimate with noise; commit 991f844 | 95 s, both modes |
| `make model-dc` | DC error 0.148% FS (40 MHz), 0.146% FS (20 MHz), corrected; op-amp 1's 55 dB of gain | 0.5 s |
| `make model-wander` | table below | 9.2 s |
| `make dwa-bench` | failures = 0; the spread units move the DC averages by at most 0.005% FS against a bound of 0.039% | 2.1 s |

Largest distance of a 32-period average from the final value (mean of the last 512 periods), % FS,
noise off. At zero input the code runs 3 3 4 4 with occasional slips, so even there
the 32-period average moves by one step of 0.89% FS.

| Input, % FS | 0 | +-0.1 | +-1 | +-10 | +-35 | +-50 | +-70 |
|---|---|---|---|---|---|---|---|
| 40 MHz | 0.95 | 1.00, 1.00 | 1.06, 0.95 | 1.06, 1.06 | 0.95, 1.00 | 0.95, 1.00 | 1.12, 1.06 |
| 20 MHz | 0.95 | 1.00, 1.00 | 1.06, 1.06 | 1.06, 1.06 | 0.95, 0.95 | 1.00, 1.00 | 1.12, 1.12 |

## Limits of the model

The model is linear between events. It leaves out op-amp slewing and clipping, the op-amps' second
poles, the 0.15 pF lead capacitors across Rz, the virtual grounds' own capacitance, DAC switching
transients and the drivers' skew, and comparator metastability. The nominal file holds the design
values; the replica of the drawn R_in bank and C1 bank reads 27.16 ns at tt against the design's
25 ns, so parameter files from block runs will differ from it.
