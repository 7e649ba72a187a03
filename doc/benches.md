# Benches

Every bench is a plain ngspice deck in benches/ that prints its figures as `name = value`. The
modulator benches include benches/modulator.inc, which wraps the okaloop instance in its bench:
supply and references through 20 Ohm, the clock from a pulse source through two kit inverters
(100 ps edges), the inputs through 50 Ohm per side and one kit buffer on each output bit. The clock
buffers and the output loads run from a supply of their own, so the supply current is the
modulator's alone. Power-down is released at 0.1 us, and each output code is read in the middle of
its period. The first integrator is simulated from its extracted layout in every bench (`make
layout` builds it); every other block is simulated as its schematic with estimated wire loads.

## Trim search

Every bench that contains the loop filter first measures a replica of one R_in bank and one C1 bank
at code 6 by AC at 1 MHz, at the corner and temperature of the run, and picks the code that brings
the product back to its value at tt, 27 C (27.16 ns). C1 has 20 units of 62.8 fF at code 6 and gains
one unit for each step, so the code is round(20 x 27.16 ns / RC - 14), clamped to 0..15. Code 0
reaches 1.43 of the nominal product and code 15 reaches 0.69. The bench then sets the trim pins with
`alterparam` and `reset`, which keeps the run's mismatch sample, and prints trim_rc_ns and
trim_code. It also leaves R_in C1 at the chosen code in the variable trim_rc_seconds for the
benches' charge-balance corrections. The replica has its own mismatch draw, a few tenths of a
percent against 5% trim steps. The product's own calibration from d[6:0] (see Trim calibration) is shown on
the model; the benches keep the replica search, which costs one AC point.

| Corner | RC at code 6 | Code | R_in C1 at that code |
|---|---|---|---|
| tt, -40 C | 26.27 ns | 7 | 1.02 of target |
| tt, 27 C | 27.27 ns | 6 | 1.00 |
| tt, 85 C | 28.37 ns | 5 | 0.99 |
| ss, -40 C (res and cap high) | 35.25 ns | 1 | 0.97 |
| ss, 85 C | 37.12 ns | 1 | 1.03 |
| ff, -40 C (res and cap low) | 19.67 ns | 14 | 1.01 |
| ff, 85 C | 21.10 ns | 12 | 1.01 |

With the C1 bank of 19 fixed units of 50 fF the product at ss was 1.30 to 1.37 of its target, past
that bank's reach of 1.32 at code 0, and ff at -40 C sat at code 15. The 14 fixed units of 62.8 fF
reach 1.43 at code 0 and 0.69 at code 15, so every corner now lies inside the range. The rows at
-40 and 85 C come from the wakeup runs of the new bank, the tt, 27 C row from the whole sign-off of
2026-12-20 (commit a40e22c). At code 6 the new bank reads within 0.2% of the old one at ss and tt
and 0.6% higher at ff, where the kit's perimeter capacitance is smallest. The replica's virtual
ground is not a real one, so the resistor banks' mode stand-in gates add their off capacitance to
it: it reads about 0.4% high (27.27 against 27.16 ns at tt), which moved no code.

## Benches and figures

| Bench | What it runs | Figures |
|---|---|---|
| lf_ac | The loop filter from its blocks with the bias, both DACs and the quantizer attached, held at zero by a bench leak that scales with the mode. The input path by AC, and the DAC path by AC current at both DACs' outputs, each scaled in each mode by the unit current that its DAC carries there. The 20 MHz mode at f is compared with the 40 MHz mode at 2f from fs/64 to fs/2, phase unwrapped. | gain_err_db, phase_err_deg |
| dc40, dc20 | Release at zero input, held until the integrators are free at every corner (1.2 us at 40 MHz, 1.4 us at 20 MHz), a ramp to +50% of full scale over 16 cycles, 4 cycles of settling and a 128-cycle average, then a ramp to -50% over 24 cycles, 4 cycles and another average. The swing is the largest integrator output from release on. The deck also records x1 on the falling edges that bound each window and the register delay (falling clk to the DAC bit lines' first rise and fall after the ramp). Its post script, tools/model_agreement.py, then runs the block runs at the same corner with the run's trim code and register delay and the model through the same input with its noise off, corrects both averages for x1's change across each window (charge balance on C1) and prints the worst difference; a mismatch sample runs neither. | error_pct, swing_v, model_diff_pct |
| xfer40, xfer20 | The same at -70, -35, 0, +35 and +70% of full scale, each level ramped in over 16 cycles and settled for 4, worst of the five; the first ramp starts at 0.8 us (40 MHz) and 1.2 us (20 MHz), once the integrators are free at tt. | error_pct |
| pm | Middlebrook double injection at the loop breaks that the blocks bring out: each integrator's op-amp outputs against its loads (differential and common-mode loops) and the bias block's V-to-I amplifier against the mirror gates, both modes, on real bias blocks, with the real quantizer as op-amp 2's load. | int1_40_deg, int1_20_deg, int2_40_deg, int2_20_deg, aux_min_deg |
| startup | The bias after a 10 us supply ramp and after power-down release, every output loaded as in the modulator. | bias_settle_us |
| wakeup | Release at zero differential input, 40 MHz mode. The final value is the mean of the 128 cycles after the 2 us mark, corrected for x1's change across that record (charge balance on C1, x1 on the falling edges that bound it, R_in C1 from the trim search), so a record one code unit short does not move it by 0.22% of FS. It must lie within 1% of FS of zero, codes 3 and 4 must each fill a quarter of that record, ready must rise, and one DAC1 unit's current must be within 1% of its final value from the start of the first 32-cycle window that stays within 1% of FS. The 32-cycle windows themselves are plain averages. The bench also prints x2 at the 128 rising clk edges of the final record (largest and smallest) and the idle margin, the smaller distance of those peaks from the +-0.2 V thresholds, together with the means of x1 and x2 over that record. | settle_us, ready_us, final_value, x2_edge_max_v, x2_edge_min_v, idle_margin_mv |
| power | Supply power with a -6 dBFS tone, averaged over 60 cycles from 1 us after power-down release in each mode. | p40_mw, p20_mw |
| comparator | The quantizer alone, driven through 200 Ohm at the common mode that op-amp 2 delivers and 30 mV either side, both modes at their own clock, each output loaded as in the modulator (the DWA logic's input cells on the same pins and its code register), reltol 1e-4. Each threshold is bracketed by successive approximation to 1 mV in the level at the quantizer's inputs at the rising edge (not at the source, which lies 0.9% outside at 40 MHz); then a stair climbs 3 mV over each bracket's middle after a low decision and descends 3 mV under it after a high one, so every decision must be clean in both directions, and the decision time is the worse of rising and falling q. With `--at thresholds_only=1` it searches the 40 MHz mode at the delivered common mode only, to +-63 mV, for mismatch runs (`make comparator-mismatch`). | offset_max_mv, decision_ns |
| fullscale | The bias, two R_in banks and DAC1 at code 7 into 0.8 V virtual grounds: full scale against 0.8 V in both modes, and its four terms. | error_pct, error20_pct |
| retiming | The registers and switch drivers with their loads: reset code, clock-to-bit delay and the bit_b-to-bit crossing skew in both directions. | bit_skew_asymmetry_ps, clk_to_bit_ns |
| model | tools/model_bench.py: the block runs at the corner and sample, in three decks: the trim replica, the bias start (ready delay) and the quantizer's noise; the analog blocks as spice/okaloop.spice instantiates them, without the logic and registers, with DC feedback across the integrators, for R_in, R_12, Rz, C1, C2, both op-amps' gain and single-pole bandwidth, op-amp 1's offset, each DAC unit's current from its cells and the input-referred noise by .noise (no KLU); the quantizer alone, the averaging arms of its seven comparators at x2's common mode from op-amp 2 loading the reference ladder as in the modulator (the taps' arm currents depend on x2's common mode only), and seven whole comparators that read the taps through ideal copies, each at that common mode plus its own successive approximation to 1 mV, and the registers with their bit-line loads. It writes the parameter file and runs the model (tools/model_run.py) at seven amplitudes in each mode with one noise seed, then with four seeds at each amplitude within 0.5 dB of that peak in 0.25 dB steps, 8192 codes after 320 periods, Hann window; the figure is the peak of the four seeds' mean power spectra, printed with the seeds' spread there. The noise is an estimate. A block run fails where ngspice falls back to a transient for an operating point, or where the R_in resistors' thermal noise, each output total referred through the band integral of the squared gain, lies outside 0.7 to 1.3 of 4kT R_in. | sndr40_db, sndr20_db, sndr40_spread_db, sndr20_spread_db |
| dwa_bench | tools/dwa_bench.py: the model with the DWA logic, self-checking: every period's units against the rotation rule, d[6:0]'s thermometer order, and the corrected DC averages with DAC units spread by mismatch. No corners. | failures |
| dwa_reset | benches/dwa_reset.py: Icarus on the RTL and on the synthesised kit gates with the kit's cell models, reset held with unknown and then known inputs; counts every output bit that is x or z after reset. No corners. | unknown_outputs |
| dwa_flow | flow/dwa_flow.sh: the logic through the stock OpenROAD flow on sky130hd (one core), then timing at the ss -40 C 1.60 V and ff -40 C 1.95 V Liberty corners with a 5% derate, level arriving 3 ns after the rising edge and units due at the falling edge less the DAC register's setup. No corners. | violations, setup_slack_ns, hold_slack_ns |
| spectrum40 | 8192 output codes with a -6 dBFS tone at bin 83, 40 MHz mode, and the in-band SNDR from tools/spectrum.py. Run by `make spectrum`, not by CI. | sndr40_db |
| int1_loop | The drawn first integrator alone, extracted: op-amp 1's margin in its integrator loop, the worse mode (signoff/integrator1.toml). | pm_deg |

Block benches that no row reads stay beside them: opamp (gain, bandwidth and current of each op-amp)
and dac (full-scale current in both modes, step response and the DACs' own wake-up from power-down).

The measurements that the decks make are tested in tests/test_benches.py, which runs each deck's own
control section on a programmed output code with known answers, on a stand-in fixture
(tests/cases/synthetic_modulator.inc).

## CPU time

One run is one ngspice process on one core, and every clocked run carries the extracted parasitics
of the first integrator and the DWA logic as 51 kit cells (792 transistors). The times below are the
wall times of each run in the whole sign-off of `.ci/run` on a clean clone (2026-12-21, commit
6f1df37), with every core busy, so they stand for CPU time on that machine; each bench's minutes in
the configuration leave room above them. The next column is the sign-off of commit 3e3a17c on the
same machine.

| Bench | Runs in a whole sign-off | Minutes a run (6f1df37) | 3e3a17c |
|---|---|---|---|
| xfer40, xfer20 | 1 each, tt | 49.7 and 51.0 | 50.6 and 52.6 |
| dc40 (with the model agreement at the 3 corners) | 8 (3 corners, 5 mismatch samples at tt) | 23.0 to 30.6 | 23.3 to 28.7 |
| dc20 (the same) | 8 | 20.0 to 30.8 | 23.3 to 29.3 |
| wakeup | 6 (3 corners at -40 and 85 C) | 11.4 to 21.2 | 15.3 to 26.7 |
| power | 1 | 10.8 | 14.0 |
| comparator (the logic's input cells on each q, 1 mV steps) | 3 | 10.6 to 12.2 | 8.2 to 8.4 |
| model (block runs and the seed-averaged SNDR) | 16 (5 samples at each corner, and tt for the fault's row) | 3.3 to 4.8 | 2.2 to 4.5 |
| pm | 6 | 1.0 to 1.2 | 1.3 to 1.6 |
| lf_ac | 6 | 0.6 to 0.8 | 0.4 to 0.7 |
| startup | 6 | 0.5 to 0.8 | 0.7 to 0.9 |
| retiming | 3 | 0.5 to 0.6 | 0.5 to 0.7 |
| dwa_flow (one core) | 1 | 2.7 | 2.3 |
| dwa_reset, dwa_bench | 1 each | 0.1 and under 0.1 | 0.2 and under 0.1 |
| fullscale | 30 (mismatch samples at tt) | under 0.1 | under 0.1 |
| planted faults (lf_ac again, the model at tt, the DWA bench) | 6, 1, 1 | 4.2 minutes in all | 3.4 minutes in all |

In the model bench's logs the block runs took 91 to 208 s of CPU (ff sample 3 and ss sample 5; the
quantizer deck 44 to 50 s of it) and the model's 54 runs of the seed-averaged SNDR 73 to 104 s.
`make comparator-mismatch` (30 samples at ss, not in CI) takes 59 CPU minutes.

That `.ci/run` took 98.6 minutes on 8 cores and 700 CPU minutes (user time of the whole run), and
ended in SIGNOFF OPEN for okaloop and SIGNOFF PASS for integrator1; the spec check alone took 93.3
minutes. The DWA logic nearly doubles every clocked run, and an event-driven stand-in of it saved no
CPU (see Design failures). The DC benches are over half of the total and the two transfer runs the
longest single runs. On a machine with 2 cores the same run would need about six hours, far over
CI's limit of 120 minutes.
