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
                        DAC registers and drivers                              | rising edge
                             (falling edge) <---- DWA rotator <----------------+
                                                  and pointer                  |
                                       d[6:0] registers (falling edge) <-------+--> d[6:0]
 bias: constant-gm core with start-up and pd; V-to-I for the DAC reference, (vrefp - vrefn)/R_ref; ready
 start: registers freed on the first falling edge after ready, integrators 9 to 13 periods later
```

The data-weighted-averaging (DWA) logic is SystemVerilog (rtl/), taken through the kit's stock
OpenROAD flow on sky130hd and simulated in every clocked transistor run as the flow's kit cells.
A timed real-number SystemVerilog model (model/) carries the resolution figures, with its
parameters from block runs at each corner and mismatch sample.

## Results

Every figure below comes from the whole sign-off of commit 6f1df37 (`.ci/run` on a clean clone,
2026-12-21), which ended in SIGNOFF OPEN for okaloop and SIGNOFF PASS for integrator1. OPEN means
that every failing row is on the pending list, `signoff/pending`, with its reason. In the Source
column, extracted means the transistor netlist with the first integrator from its extracted layout
and every other block as schematic with junction areas and estimated wire loads, schematic means a
block bench without the first integrator, and model means the real-number model with parameters
from that corner's block runs (its noise an estimate from .noise). The DWA logic is the flow's kit
cells at transistor level in every clocked run. Typical is tt, 1.8 V, 27 C; ss is 1.62 V with high
resistors and capacitors, ff 1.98 V with low ones. Rows that ask for both temperature ends run at
-40 and 85 C at each corner; the others run at -40 C (ss), 27 C (tt) and 85 C (ff).

| Row | Limit | tt | Worst over corners | Source | Status |
|---|---|---|---|---|---|
| DC transfer at five levels, 40 MHz | 2% FS | 0.80% | typical only | extracted | met |
| DC transfer at five levels, 20 MHz | 2% FS | 0.58% | typical only | extracted | met |
| Loop-filter gain, 20 MHz at f against 40 MHz at 2f | 0.5 dB | 0.18 / 0.20 dB (-40 / 85 C) | 0.28 dB (ss, 85 C) | extracted | met |
| Loop-filter phase, the same comparison | 3 deg | 1.00 / 1.09 deg (-40 / 85 C) | 1.11 deg (ff, 85 C) | extracted | met |
| DC error at +-50% FS, 40 MHz | 2% FS | 0.45% | 0.45% (every corner) | extracted | met |
| DC error at +-50% FS, 20 MHz | 2% FS | 0.22% | 0.45% (ff) | extracted | met |
| DC error with mismatch, 40 MHz, 5 samples | 2% FS | 0.45 to 1.12% |  | extracted | met |
| DC error with mismatch, 20 MHz, 5 samples | 2% FS | 0.22 to 1.12% |  | extracted | met |
| Integrator swing, 40 MHz | 1 V | 0.75 V | 0.75 V (ff) | extracted | met |
| Integrator swing, 20 MHz | 1 V | 0.74 V | 0.76 V (ss) | extracted | met |
| Op-amp 1 phase margin, 40 / 20 MHz | 50 deg | 66.9 / 64.2 deg (85 C) | 62.2 / 59.4 deg (ff, 85 C) | extracted | met |
| Op-amp 2 phase margin, 40 / 20 MHz | 50 deg | 73.0 / 71.7 deg (85 C) | 67.0 / 65.6 deg (ff, 85 C) | extracted | met |
| Other loops (common-mode, bias V-to-I) | 45 deg | 53.6 deg (-40 C) | 50.9 deg (ff, 85 C) | extracted | met |
| Bias start-up | 1 us | 0.59 / 0.43 us (-40 / 85 C) | 0.82 us (ss, -40 C) | schematic | met |
| Wake-up, 40 MHz, zero input | 2 us | 1.5 / 1.4 us (-40 / 85 C) | 5.1 us (ss, 85 C); 3.9 us (ss, -40 C) | extracted | missed at ss, and at tt and ff with a DC input of +-50% of FS; pending |
| Wake-up, stretch | 1 us | 1.4 us | 5.1 us (ss, 85 C) | extracted | stretch not met |
| Idle margin of x2 at zero input (own row) | 30 mV | 5.4 / 35.8 mV (-40 / 85 C) | -64 mV (ss, -40 C); under 30 mV in 4 of 6 runs | extracted | pending |
| Supply power, 40 MHz | 7 mW | 1.61 mW | typical only | extracted | met |
| Supply power, 20 MHz | 5 mW | 0.98 mW | typical only | extracted | met |
| Peak SNDR, 40 MHz, 5 mismatch samples a corner | 58 dB | 59.9 to 62.1 dB | 59.8 dB (ss, sample 4) | model | met on all 15 |
| Peak SNDR, 20 MHz, the same | 58 dB | 59.5 to 61.9 dB | 59.5 dB (tt, sample 3) | model | met on all 15 |
| Peak SNDR without mismatch, 40 / 20 MHz (20 MHz: own row) | 58 dB | 61.8 / 61.3 dB |  | model | met |
| Model against transistors, DC averages, 40 MHz | 1% FS | 0.22% | 0.27% (ss) | model and extracted | met |
| Model against transistors, DC averages, 20 MHz | 1% FS | 0.06% | 0.30% (ss) | model and extracted | met |
| DWA bench around the model | 0 failures | 0 | no corners | model and RTL | met |
| DWA reset test in Icarus | 0 unknown outputs | 0 | no corners | RTL and kit gates | met |
| DWA flow on sky130hd: violations, setup and hold slack with a 5% derate | 0; 0 ns | 0; 3.73 ns; 0.24 ns | ss and ff timed | routed logic | met |
| Quantizer thresholds, no mismatch (own row) | 20 mV | 0.50 mV | 1.04 mV (ss) | schematic | met |
| Quantizer decision time on the logic's load (own row) | 3 ns | 1.18 ns | 1.96 ns (ss) | schematic | met |
| Full-scale matching, 30 samples (own row) | 0.33% FS, one sigma | 0.42% |  | schematic | pending |
| DAC driver skew asymmetry (own row) | 100 ps | 10 ps | 32 ps (ss) | schematic | met |
| Drawn first integrator: DRC, LVS, op-amp 1 margin | 50 deg | 62.9 / 68.0 deg (-40 / 85 C) | 61.9 deg (ss, -40 C) | extracted | met, SIGNOFF PASS |

The planted faults were all caught in that run: the DWA pointer wrapping at 8 gives 9,550 failures
of the DWA bench, the unswitched Rz banks a loop-filter gain error of 4.38 dB, and the DAC unit on the
wrong bias line 51.7 dB in the 20 MHz mode against the 58 dB of its typical row.

The model's peak SNDR is now the peak of the mean power spectra of four noise seeds at 0.25 dB
steps, and it meets 58 dB on every one of the 15 mismatch samples in both modes (worst 59.8 dB at
40 MHz, 59.5 dB at 20 MHz) since the quantizer's thresholds are read as the modulator sees them;
the datasheet gives each figure with its seeds' spread. The model still lacks the comparators' input
lag of 1.5 to 1.8 ns, so these figures are optimistic by an amount not yet measured (pending list).

Three rows stay open. The wake-up at ss reads 3.9 us (-40 C) and 5.1 us (85 C). The wakeup bench
runs at zero input only, where tt and ff meet the row; with a DC input of +-50% of FS the settled
code's 32-cycle averages leave the 1% band, so the row fails at tt and ff as well. Its final value
is now corrected for x1's change across its record, the trim reaches 1.43 of the nominal RC product
and the DAC's bias lines settle within 0.8 us, but bursts of codes 2 and 5 in the idle record keep
moving single 32-cycle averages by two code units: x2 at the deciding edges reaches past the +-0.2 V
thresholds at ss (idle margin -64 mV, own row), and the comparators' input lag adds an excess loop
delay that the compensation path was not sized for. The full-scale matching of the own row reads
0.42% against 0.33%, after standard-Vt DAC sources took the units term from 0.41 to 0.28%; the bias
block's copy and amplifier offset terms are next. Each has its trials in Design failures.

The whole `.ci/run` took 98.6 minutes on 8 cores and 700 CPU minutes of user time, over the aim of
90 (103.5 minutes and 752 CPU minutes for commit 3e3a17c on the same machine). The logic nearly
doubles every clocked run (see Benches, section CPU time), and a machine with 2 cores would need
about six hours, so the clocked runs still need fewer time steps or fewer runs.

The loop coefficients come from a behavioural sweep (see Loop coefficients, section Sweep): k2 = 0.80,
k1 = 1.68, k0 = 0.80. Every bench with the loop filter first finds its trim code from a replica of
the first integrator's RC at its corner; the product's own calibration from d[6:0] is shown on the
model (see Trim calibration). The datasheet (Datasheet) gives the pins, conditions, modes and
plots. The 8192-sample transistor spectrum (`make spectrum`) has not been run.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V), -40 to 85 C |
| inp, inn | in | differential input, common mode 0.8 V; full scale (FS) 0.8 V differential |
| clk | in | 40 MHz or 20 MHz, 50% duty; the quantizer decides on the rising edge |
| half | in | 0 selects the 40 MHz mode, 1 the 20 MHz mode; changed only while pd is high |
| pd | in | 1 powers everything down, holds both integrators at zero and holds d[6:0] low |
| trim[3:0] | in | RC trim of C1 and C2 (0.69 to 1.43 of nominal in steps of about 5%, code 6 is nominal at tt), static |
| vrefp, vrefn | in | 1.1 V and 0.5 V references |
| d[6:0] | out | thermometer code of n ones, valid from the falling edge; it stands for (2n - 7)/7 of FS |

## Using it

Two commands set up and run everything on a fresh machine, from the repository's root:

    make typical    # draws the first integrator, then the modulator at typical: DC transfer at five levels, 40 MHz mode
    make test       # installs NumPy, pytest and Matplotlib, then runs the tests of the project's own scripts

`.ci/run` installs what it uses, runs `make test`, builds the layout with `make layout`, then runs the
whole sign-off on every configuration in `signoff/` and prints the pending list.

The project needs the sign-off command `signoff` (installed on the design machines; `signoff help`
tells how it works), ngspice with the SKY130 kit under `$PDK_ROOT`, Magic and Netgen for the layout,
Icarus Verilog for the model and the logic's tests, Yosys and OpenROAD with its flow under
`$FLOW_HOME` for the logic, and Python 3. `signoff run signoff/okaloop.toml` runs every bench at the
typical, slow and fast corners and holds each figure to its limit; `signoff run
signoff/integrator1.toml` checks the drawn first integrator (DRC, LVS, extraction and its own margin
row). The last line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, `signoff/pending`, with its reason.

Other targets: `make model` runs the model's peak SNDR on the nominal parameters, `make model-dc`,
`make model-wander` and `make dwa-bench` its DC, wander and DWA checks, `make trim-calibration` the
trim calibration at both RC extremes, `make logic-netlist` the logic's flow and its transistor
netlist, `make datasheet-plots` the datasheet's plots from named runs, `make sweep` the
loop-coefficient sweep, `make crossed` each block's shortest bench at the crossed corners, `make
layout-png` the layout picture, and `make spectrum` the 8192-sample transistor spectrum at typical
in the 40 MHz mode (about eleven CPU hours with the logic, from the DC runs' cost a cycle; not run).

## Repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits; modulator_logic.spice is generated from the flow's netlist |
| rtl/ | the DWA logic and the output registers, SystemVerilog |
| model/ | the timed real-number model |
| layout/ | the Magic Tcl script that draws the first integrator from the kit's device generators |
| flow/ | the logic's flow script, its configuration and constraints |
| benches/ | one ngspice deck a bench, named as in the limits, the modulator fixture, and the model's and logic's SystemVerilog benches |
| tools/ | the model's runner and block runs, the model agreement, the DC correction, the spectrum script, the trim calibration, the logic netlist generator, the datasheet plots, the loop-coefficient sweep |
| tests/ | tests of the benches' measurements and of every script; planted faults and parameter files in tests/cases/ |
| signoff/ | the sign-off configurations, the locked limits, the pending list and the crossed-corner configuration |
| doc/ | Datasheet, Model, Trim calibration, Benches, Loop coefficients, Design review, Design failures, Crossed corners, the plots and the layout picture |
