# okaloop datasheet

Okaloop is a second-order continuous-time delta-sigma modulator with a 3-bit flash quantizer on
SKY130. It converts a 1.25 MHz band at a 40 MHz clock or a 625 kHz band at a 20 MHz clock, with an
oversampling ratio of 16 and the same noise transfer function in both modes. The modes rest on
constant-capacitance scaling: in the 20 MHz mode every resistor of the loop doubles and every DAC
and op-amp current halves while every capacitor stays, so the loop response scales with the clock
and the power follows it. The output is a 7-bit thermometer code a clock period. The IP needs a
clock and a reference from outside and holds its loop-filter RC with a 4-bit trim code that the
system finds from the output code alone.

## Block diagram

```
           R_in bank            R_12 bank            Rz bank + C2 (trim)
 inp/inn --/\/\--+--[int1: op-amp, C1 (trim)]--x1--/\/\--+--[int2: op-amp]--x2--+
                 |                                       |                     |
              DAC1 (7 push-pull units)                DAC2 (7 units)    [quantizer: ladder from
                 |                                       |               vrefp to vrefn, 7 comparators,
                 +-------- bit[6:0] --------+------------+               StrongARM and SR latches]
                                            |                                  | rising edge
                       DAC registers <-- DWA rotator <-------------------------+
                       (falling edge)                                          |
                                              d[6:0] registers (falling edge) <+--> d[6:0]
 bias: constant-gm core with start-up and pd; V-to-I for the DAC reference, (vrefp - vrefn)/R_ref; ready
 start: registers freed on the first falling edge after ready, integrators 9 to 13 periods later
```

The first integrator sums the input current through R_in and DAC1's current on C1. The second
integrator takes x1 through R_12, and DAC2's current through Rz in series with C2 gives the direct
path that compensates the half-period loop delay. The quantizer compares x2 with seven thresholds on
the rising clock edge. On the falling edge the data-weighted-averaging (DWA) logic rotates the
thermometer code over the DAC units, and d[6:0] takes the unrotated code in registers of its own.
Loop coefficients and component values are in Loop coefficients, sections Sweep and Component values
at 40 MHz.

## Pins

| Pin | Direction | Allowed range | Description |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | supply of the whole IP |
| vss | supply | 0 V | ground |
| inp, inn | in, analog | 0.52 to 1.08 V each, common mode 0.8 V | differential input; full scale (FS) is 0.8 V differential, so each pin moves 0.4 V at FS |
| clk | in, CMOS | 0 to vdd | 40 MHz (half = 0) or 20 MHz (half = 1), 50% duty; the quantizer decides on the rising edge |
| half | in, CMOS | 0 to vdd | mode: 0 for 40 MHz, 1 for 20 MHz; changed only while pd is high |
| pd | in, CMOS | 0 to vdd | 1 powers everything down, shorts C1 and C2 and holds d[6:0] low |
| trim[3:0] | in, CMOS | 0 to vdd | RC trim of C1 and C2, one code for both modes, static; 0.69 to 1.43 of nominal in steps of about 5% |
| vrefp | in, analog | 1.1 V | upper reference; the quantizer ladder and the DAC reference current hang between vrefp and vrefn |
| vrefn | in, analog | 0.5 V | lower reference |
| d[6:0] | out, CMOS | 0 to vdd | thermometer code, valid from the falling edge |

The input range is the one shown on transistors: DC levels to +-70% of FS (xfer40, xfer20). The
model converts tones up to 0 dBFS. Only vrefp = 1.1 V and vrefn = 0.5 V were simulated. The model
scales full scale and thresholds with vrefp - vrefn against 0.6 V, and the common mode of the
input must stay at the references' midpoint, 0.8 V. The digital inputs enter kit inverters
(sky130_fd_sc_hd__inv_1), and the benches drive clk through two kit clock inverters with 100 ps
edges.

## Operating conditions

| Condition | Default (typical) | Limits |
|---|---|---|
| Process | tt | ss and ff, with res_high_po and MIM capacitors at their high or low corner (RC 0.735 to 1.31 of nominal) |
| Supply | 1.8 V | 1.62 to 1.98 V |
| Temperature | 27 C | -40 to 85 C |
| Clock | 40 MHz, half = 0 | 40 MHz with half = 0, or 20 MHz with half = 1; 50% duty |
| References | vrefp 1.1 V, vrefn 0.5 V | not varied |
| Trim code | 6 | 0 to 15, from the calibration below |
| Input source | 50 Ohm a side, 1 pF a pin to ground | as in the benches |
| Reference source | 20 Ohm, 20 pF to ground | as in the benches |
| Output load | one kit buffer input (sky130_fd_sc_hd__buf_1) a bit | as in the benches |

## Modes

The half pin selects the mode. In the 20 MHz mode one of the two parallel branches of each resistor
bank opens, one of the two cells of each op-amp and one half of each DAC unit lose their current,
and one of the two averaging branches of each comparator arm opens, so the quantizer's load on x2
halves with the op-amp's conductances. The clock must change with half. Both change only while pd
is high: the integrators are then held at zero, so the loop restarts from a known state with the
wake-up sequence below. A mode change while running is not covered by any bench.

## Power-down and wake-up

With pd high, the bias core, its start-up and every current are off, C1 and C2 are shorted, and
d[6:0] is held low. After pd falls:

1. The constant-gm bias starts and the V-to-I loop sets the DAC reference, (vrefp - vrefn)/R_ref.
   The DACs start with the bias, and their current flows through the integrator shorts.
2. The bias raises ready once its currents have settled.
3. On the first falling clock edge after ready, the registers start: d[6:0] and the DACs follow the
   quantizer, and while the integrators are still held at zero the code is 3 or 4.
4. A divide-by-four chain frees the integrators 9 to 13 clock periods later.

The clock must run from the release of pd on. The wake-up figures below count from the release of
pd at zero differential input to the last time a 32-cycle average lies more than 1% of FS from its
final value. With a DC input of +-50% of FS the settled code's 32-cycle averages leave the 1% band,
so the wake-up row fails at tt and ff as well. The plot under Plots shows the course.

## Trim calibration

C1 and C2 share one 4-bit code. The kit's RC product spreads from 0.735 (ff, -40 C) to 1.31
(ss, 85 C) of nominal, and the trim covers 0.69 to 1.43, so the code must be found on each part.
The product finds it from d[6:0] alone:

1. Apply a DC input of +10% of FS (80 mV differential), set from the references to within about 1%.
2. For each code from 0 to 15, let the loop settle for 256 periods and read 8192 output codes.
3. The reading is the variance of the first difference of the output code, in code steps squared. A
   short RC product makes the loop filter more aggressive and raises it.
4. Choose the code whose reading lies nearest the target, the reading of the nominal design at code
   6: 0.754 in the 40 MHz mode (model, nominal parameters, mean of four seeds).

Near the target the reading moves by about 0.1 a code. At zero input the loop sits in an idle pattern
whose reading barely moves with RC, which is why the stimulus is +10% of FS. On the model
(`make trim-calibration`, 40 MHz mode, one seed each) the procedure found codes 13, 6 and 1 at RC
0.735, 1 and 1.31 of nominal, the same codes as the direct RC search. The 20 MHz mode, op-amp gain,
threshold offsets and DAC mismatch at the corners have not been run through the procedure. The
reference paper (Saxena, Balagopal and Chen, reconfigurable continuous-time delta-sigma ADCs for
software-defined and multi-standard radios, Section II-E) takes the same reading at zero input.
Trim calibration, section Result on the model, gives the readings.

At ss the RC product lies 1.30 to 1.37 of its target, inside the trim's reach at code 0 (1.43); C1
and C2 each hold 14 fixed units of 62.8 fF and 1, 2, 4 and 8 switched ones.

## Output code

d[6:0] is a thermometer code of n ones (0 to 7), which stands for (2n - 7)/7 of FS, so one code step
is 2/7 of FS (0.229 V differential). It is taken from the quantizer on the falling edge, half a
period after the rising edge on which the comparators decided, and holds until the next falling
edge. The DWA rotates only the DAC units, so d[6:0] keeps its thermometer order. Read it on the
rising edge. The DC input is the average of (2n - 7)/7 over a window: 128 cycles in the DC figures
below. A short average wanders even at a constant input, because the code follows a pattern; the
32-cycle wander is given below.

## Figures

Every figure below comes from the whole sign-off of commit 6f1df37 (`.ci/run` on a clean clone,
2026-12-21), with the DWA logic as kit cells in every clocked run; that run is named 6f1df37 in the
Run column. In the Source column, extracted means the transistor netlist with the first integrator
from its extracted layout and every other block as schematic with junction areas and estimated wire
loads; schematic means a block bench without the first integrator; model means the real-number
model with parameters from the corner's block runs, its noise an estimate from .noise. Typical is
tt, 1.8 V, 27 C; ss is 1.62 V with high resistors and capacitors, ff 1.98 V with low ones. Status
says met only where the named run shows the figure within its limit at every corner and sample that
the row names.

| Figure | Limit | Typical | Worst over corners | Source | Run | Status |
|---|---|---|---|---|---|---|
| DC transfer at -70, -35, 0, +35, +70% FS, 40 MHz | 2% FS | 0.80% | typical only | extracted | 6f1df37 | met |
| DC transfer at five levels, 20 MHz | 2% FS | 0.58% | typical only | extracted | 6f1df37 | met |
| Loop-filter gain, 20 MHz at f against 40 MHz at 2f, fs/64 to fs/2 | 0.5 dB | 0.18 / 0.20 dB (-40 / 85 C) | 0.28 dB (ss, 85 C) | extracted | 6f1df37 | met |
| Loop-filter phase, the same comparison | 3 deg | 1.00 / 1.09 deg (-40 / 85 C) | 1.11 deg (ff, 85 C) | extracted | 6f1df37 | met |
| DC error at +-50% FS, 128-cycle average, 40 MHz | 2% FS | 0.45% | 0.45% (every corner) | extracted | 6f1df37 | met |
| DC error at +-50% FS, 20 MHz | 2% FS | 0.22% | 0.45% (ff) | extracted | 6f1df37 | met |
| DC error with mismatch, 40 MHz, 5 samples at tt | 2% FS | 0.45 to 1.12% |  | extracted | 6f1df37 | met |
| DC error with mismatch, 20 MHz, 5 samples at tt | 2% FS | 0.22 to 1.12% |  | extracted | 6f1df37 | met |
| Integrator swing, 40 MHz | 1 V | 0.75 V | 0.75 V (ff) | extracted | 6f1df37 | met |
| Integrator swing, 20 MHz | 1 V | 0.74 V | 0.76 V (ss) | extracted | 6f1df37 | met |
| Op-amp 1 phase margin, 40 / 20 MHz | 50 deg | 66.9 / 64.2 deg (85 C) | 62.2 / 59.4 deg (ff, 85 C) | extracted | 6f1df37 | met |
| Op-amp 2 phase margin, 40 / 20 MHz | 50 deg | 73.0 / 71.7 deg (85 C) | 67.0 / 65.6 deg (ff, 85 C) | extracted | 6f1df37 | met |
| Other loops (common-mode, bias V-to-I) | 45 deg | 53.6 deg (-40 C) | 50.9 deg (ff, 85 C) | extracted | 6f1df37 | met |
| Bias start-up | 1 us | 0.59 / 0.43 us (-40 / 85 C) | 0.82 us (ss, -40 C) | schematic | 6f1df37 | met |
| Wake-up, 40 MHz, zero input | 2 us | 1.5 / 1.4 us (-40 / 85 C) | 5.1 us (ss, 85 C); 3.9 us (ss, -40 C) | extracted | 6f1df37 | missed at ss, and at tt and ff with a DC input of +-50% of FS; pending |
| Wake-up, stretch | 1 us | 1.4 us | 5.1 us (ss, 85 C) | extracted | 6f1df37 | stretch not met |
| Idle margin of x2 at the deciding edges, zero input (own row) | 30 mV | 5.4 / 35.8 mV (-40 / 85 C) | -64 mV (ss, -40 C); under 30 mV in 4 of 6 runs | extracted | 6f1df37 | pending |
| Supply power, 40 MHz | 7 mW | 1.61 mW | typical only | extracted | 6f1df37 | met |
| Supply power, 20 MHz | 5 mW | 0.98 mW | typical only | extracted | 6f1df37 | met |
| Peak SNDR, 40 MHz, 5 mismatch samples at each corner | 58 dB | 59.9 to 62.1 dB | 59.8 dB (ss, sample 4) | model | 6f1df37 | met on all 15 |
| Peak SNDR, 20 MHz, the same | 58 dB | 59.5 to 61.9 dB | 59.5 dB (tt, sample 3) | model | 6f1df37 | met on all 15 |
| Peak SNDR without mismatch, 40 / 20 MHz | 58 dB | 61.8 / 61.3 dB |  | model | 6f1df37 | met |
| Model against extracted transistors, DC averages, 40 MHz | 1% FS | 0.22% | 0.27% (ss) | model and extracted | 6f1df37 | met |
| Model against extracted transistors, DC averages, 20 MHz | 1% FS | 0.06% | 0.30% (ss) | model and extracted | 6f1df37 | met |
| DWA logic bench around the model | 0 failures | 0 | no corners | model and RTL | 6f1df37 | met |
| DWA reset test in Icarus | 0 unknown outputs | 0 | no corners | RTL and kit gates | 6f1df37 | met |
| DWA flow: violations; setup and hold slack at ss and ff with a 5% derate | 0; 0 ns | 0; 3.73 ns; 0.24 ns | ss and ff timed | routed logic | 6f1df37 | met |
| Quantizer thresholds, no mismatch (own row) | 20 mV | 0.50 mV | 1.04 mV (ss) | schematic | 6f1df37 | met |
| Quantizer decision time on the logic's load (own row) | 3 ns | 1.18 ns | 1.96 ns (ss) | schematic | 6f1df37 | met |
| Full-scale matching, 30 samples at tt (own row) | 0.33% FS, one sigma | 0.42% |  | schematic | 6f1df37 | pending |
| DAC driver skew asymmetry (own row) | 100 ps | 10 ps | 32 ps (ss) | schematic | 6f1df37 | met |
| Drawn first integrator: DRC, LVS, op-amp 1 margin | 50 deg | 62.9 / 68.0 deg (-40 / 85 C) | 61.9 deg (ss, -40 C) | extracted | 6f1df37 | met, SIGNOFF PASS |

The peak SNDR of each model run is the peak of the mean power spectra of four noise seeds; the
table gives it with the seeds' spread there (largest less smallest single-seed figure), in dB, from
the same sign-off. The model lacks the comparators' input lag of 1.5 to 1.8 ns (pending list), so
these figures are optimistic by an amount not yet measured.

| Corner and sample | 40 MHz | Spread | 20 MHz | Spread |
|---|---|---|---|---|
| tt, no mismatch | 61.81 | 0.64 | 61.26 | 1.06 |
| tt, samples 1 to 5 | 61.40, 61.58, 59.88, 60.34, 62.11 | 0.54 to 1.68 | 61.56, 60.93, 59.53, 59.90, 61.87 | 0.68 to 2.09 |
| ss, samples 1 to 5 | 61.48, 61.11, 60.03, 59.81, 61.89 | 0.75 to 2.39 | 61.92, 60.85, 60.97, 59.93, 61.64 | 0.90 to 1.62 |
| ff, samples 1 to 5 | 62.26, 61.26, 60.18, 60.53, 61.83 | 0.91 to 2.08 | 61.66, 62.02, 59.88, 60.43, 62.05 | 0.30 to 3.25 |

On the nominal parameter file, which holds the design values and no corner, the model gives the
figures below. They come from commit 9865527 (the SNDR line from commit 991f844), not from a
sign-off, and stand for no corner.

| Figure | 40 MHz | 20 MHz | Command | CPU |
|---|---|---|---|---|
| Peak SNDR, noise on (estimate), mean spectrum of four seeds, seeds' spread | 62.4 dB at -1 dBFS, 62.0 to 62.7 | 62.1 dB at -1 dBFS, 62.0 to 62.3 | `make model` | 95 s |
| DC error at +-50% FS, corrected for x1's change | 0.148% FS | 0.146% FS | `make model-dc` | 0.5 s |
| Wake-up, 32-cycle average within 1% FS, noise off | 1.275 us | | `tools/model_run.py --wakeup` | with the transfer |
| Largest error of a 128-cycle average from -70 to +70% FS in 5% steps, noise off | 0.31% FS | 0.31% FS | `tools/model_run.py --transfer` | 11.9 s, with the wake-up |

The noise in the model is an estimate from .noise and block runs, because ngspice has no periodic
noise analysis.

## Quantizer threshold spread

Each comparator's threshold at x2, 40 MHz mode, over 30 mismatch samples at ss
(`make comparator-mismatch`, 59 CPU minutes, commit 5f60d95); distances from the level in mV. The
latch sees half of (x2 - threshold) through the averaging arms, so its offset doubles at x2. A front
end for 5 mV one sigma is not landed yet (see Design failures).

| Threshold | Level | Mean | One sigma | Largest |
|---|---|---|---|---|
| 0 | -0.6 V | +2.6 | 13.4 | 27.2 |
| 1 | -0.4 V | -0.2 | 11.4 | 25.3 |
| 2 | -0.2 V | +1.0 | 10.5 | 22.8 |
| 3 | 0 V | -2.3 | 8.6 | 21.3 |
| 4 | +0.2 V | 0.0 | 12.8 | 24.9 |
| 5 | +0.4 V | +4.4 | 14.9 | 38.1 |
| 6 | +0.6 V | -2.4 | 14.2 | 27.5 |

## DC error budget

The 128-cycle average at +-50% of FS carries these terms, at three sigma where random. The
architecture's first budget assumed fixed return sources and DAC unit mismatch before averaging,
which put the 20 MHz mode at 2.16% against 2. The design has neither: its DAC units are push-pull,
and the DWA spreads every unit over every code. The reference terms are taken from the measured
full-scale chain instead of estimates.

| Term | 40 MHz | 20 MHz | Source |
|---|---|---|---|
| Op-amp 1 offset | 0.50 | 0.71 | estimate; not measured |
| Reference terms: R_ref against 2 R_in, V-to-I offset, reference copy, DAC units' sum | 0.64 | 0.64 to 0.77 | fullscale bench, 30 samples at tt, 40 MHz: 0.42% of FS one sigma, half of it at +-50% FS (6f1df37). The 20 MHz chain was not sampled. 0.77 assumes that its DAC unit term (0.28% of FS one sigma in the bench's breakdown) grows by the square root of 2, because one half of each unit carries the current there. |
| Common-mode return devices | 0 | 0 | design: push-pull units put the source-sink mismatch into common mode only |
| DAC unit mismatch | about 0 | about 0 | DWA: every unit carries every code in turn, so unit mismatch averages out over 128 cycles; on the model, units spread by mismatch move the corrected averages by at most 0.005% FS against a bound of 0.039% (`make dwa-bench`, 1.9 s CPU) |
| Random terms, root-sum-square | not given | not given | holds the op-amp 1 offset estimate |
| 128-cycle averaging residue | 0.8 | 0.8 | coefficient sweep, ff (architecture budget) |
| Op-amp 1 finite gain (55 dB), systematic | 0.15 | 0.15 | model, nominal parameters (`make model-dc`) |
| Total, against 2 | not given | not given | holds the op-amp 1 offset estimate |

The op-amp 1 offset term is an estimate that has not been measured, so the budget shows no
three-sigma total.

## 32-cycle wander

A 32-cycle average of the output code moves in steps of 0.89% of FS, and at a constant input the
code follows a pattern, so the average wanders around its final value even when the loop has
settled. The table gives the largest distance of a 32-cycle average from the final value (mean of
the last 512 of 1024 periods, after 256 periods of settling), in % FS, from `make model-wander` on
the nominal parameters with noise off (9.7 s CPU). At zero input the code runs 3 3 4 4 with
occasional slips.

| Input, % FS | 0 | +0.1, -0.1 | +1, -1 | +10, -10 | +35, -35 | +50, -50 | +70, -70 |
|---|---|---|---|---|---|---|---|
| 40 MHz | 0.95 | 1.00, 1.00 | 1.06, 0.95 | 1.06, 1.06 | 0.95, 1.00 | 0.95, 1.00 | 1.12, 1.06 |
| 20 MHz | 0.95 | 1.00, 1.00 | 1.06, 1.06 | 1.06, 1.06 | 0.95, 0.95 | 1.00, 1.00 | 1.12, 1.12 |

A system that reads the input from 32 cycles must therefore allow more than 1% of FS of wander on
top of the DC error; a 128-cycle average brings it down to the residue in the budget above.

## Plots

`make datasheet-plots LF_RUN=DIR` draws them from an lf_ac run directory, with XFER40_RUN, XFER20_RUN
and WAKEUP_RUN for the transistor points. The generated Sources of the datasheet's plots, beside
them, names the run or parameter file behind each one.

The model's output spectrum at the peak SNDR in both modes (parameters from the typical corner's
block runs in the sign-off of commit 6f1df37, seed 1):

![Output spectra](plots/spectrum.png)

The loop-filter responses of both modes from the input and from the DACs to x2, the 20 MHz mode at f
over the 40 MHz mode at 2f (lf_ac bench at tt, 1.8 V, 85 C, sign-off of commit 6f1df37):

![Loop-filter responses](plots/lf_response.png)

The DC transfer, 128-cycle average against input level: the model on the same parameters, and the
transistors' five levels from the xfer40 and xfer20 runs of that sign-off:

![DC transfer](plots/dc_transfer.png)

The wake-up at zero input, 32-cycle average against time from release (wakeup run at tt, 85 C, of
that sign-off; the plot's settling time leaves out the bench's DAC current check):

![Wake-up](plots/wakeup.png)
