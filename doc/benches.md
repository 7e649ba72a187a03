# Benches

Every bench is a plain ngspice deck in benches/ that prints its figures as `name = value`. The
modulator benches include benches/modulator.inc, which wraps the okaloop instance in its bench:
supply and references through 20 Ohm, the clock from a pulse source through two kit inverters
(100 ps edges), the inputs through 50 Ohm per side, one kit buffer on each output bit, and trim code 6.
Power-down is released at 0.1 us. Each output code is read in the middle of its period.

| Bench | What it runs | Figures |
|---|---|---|
| lf_ac | The loop filter built from its blocks with the bias and the quantizer as load, held at zero by a bench leak that scales with the mode. The input path by AC, and the DAC path by a one-period step of one unit, transformed over 64 periods. The 20 MHz mode at f is compared with the 40 MHz mode at 2f from fs/64 to fs/2. | gain_err_db, phase_err_deg |
| dc40, dc20 | Release at zero input, a ramp to +50% of full scale over 32 cycles, 8 cycles of settling and a 128-cycle average, then the same at -50%. The swing is the largest integrator output from release on. | error_pct, swing_v |
| xfer40, xfer20 | The same at -70, -35, 0, +35 and +70% of full scale, each level ramped in over 16 cycles and settled for 4, worst of the five. This is the longest run, so its step and Newton tolerances are looser (trtol 20, reltol 0.002). | error_pct |
| pm | Middlebrook double injection in each integrator loop with its real loads, in each op-amp's common-mode loop and in the bias V-to-I loop, both modes. | int1_40_deg, int1_20_deg, int2_40_deg, int2_20_deg, aux_min_deg |
| startup | The bias after a 10 us supply ramp and after power-down release, every output loaded by a consumer's diode. | bias_settle_us |
| wakeup | Release at zero differential input, 40 MHz mode. The last 32-cycle average that lies more than 1% of full scale from the mean of the last 256 cycles marks the settling time. The plan asked for 512 cycles. We halved it to keep CI inside its time limit, which leaves the final value known to 0.11% of full scale. | settle_us |
| power | Supply power with a -6 dBFS tone, averaged over 60 cycles from 1.5 us after power-down release in each mode. | p40_mw, p20_mw |
| comparator | The quantizer alone, driven through 200 Ohm with a 40 MHz clock. Each threshold is found by a 1.25 mV-per-cycle ramp, and the decision time at a few mV of overdrive. | threshold_0 to threshold_6, offset_max_mv, decision_ns |
| spectrum40 | 8192 output codes with a -6 dBFS tone at bin 83, 40 MHz mode, and the in-band SNDR from tools/spectrum.py. Run by `make spectrum`, not by CI. | sndr40_db |

Block benches that no row reads stay beside them: opamp (gain, bandwidth and current of each op-amp),
dac (full-scale current in both modes) and retiming (clock to bit delay).

The measurements that the decks make are tested in tests/test_benches.py, which runs each deck's own
control section on a programmed output code with known answers.

## CPU time

One run is one ngspice process on one core. The whole modulator has 1,320 transistors, and a clocked
cycle costs about 4 s of CPU at 40 MHz, mostly in device evaluation. The times below were taken on the
design machine (8 cores) on 2026-12-19, with the benches of this commit, and set each bench's minutes.

| Bench | Runs in a whole sign-off | CPU minutes a run |
|---|---|---|
| lf_ac | 6 | 3 to 4 |
| dc40 | 8 (3 corners, 5 mismatch samples) | 23 to 27 |
| dc20 | 8 | 23 to 27 |
| xfer40, xfer20 | 1 each | 41 to 45 |
| pm | 6 | 0.5 |
| startup | 6 | 1.5 |
| wakeup | 9 (6 temperatures, 3 for the stretch row) | 23 to 27 |
| power | 1 | 17 |
| comparator | 3 | 3 |
| planted fault (lf_ac again) | 6 | 3 to 4 |

That adds up to about 800 CPU minutes, about 105 minutes on 8 cores, well over the 30 minutes that CI
aims at and under its hard limit of 120. The dc benches dominate, because their 128-cycle averages,
32-cycle ramps and five mismatch samples are all clocked transistor cycles.
