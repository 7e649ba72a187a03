Design review
=============

The plan was reviewed before circuit work by reviewers who had only the requirements and the plan.
They worked concrete cases through it by hand and with a small sampled-data loop model, and no
circuit was simulated at that stage. A second review of the plan added the cases S1 to S4, and the review of the first cut (every block
as transistors, working at typical) added C1 to C14; the model and the logic's runs added M1 and M2,
and the review of the landed design (model, logic and drawn first integrator) added D1 to D12.
The table keeps each finding, its fix and the bench or run that covers it. The status column gives
the state in the whole sign-off of 2026-12-21 (commit 6f1df37), which had the model, the DWA
logic and the repairs of D1 to D9; rows that ran only in an earlier sign-off say so.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 20 11

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The quantizer gain of 8/7 (DAC steps of 0.229 V against 0.2 V thresholds) raises the
       out-of-band gain from 4 to 7 at tt. At ff, -40 C the NTF poles reach abs(z) = 0.99 and the
       ideal peak SQNR falls to 54.5 dB.
     - high
     - Full scale is defined once as 0.8 V differential, and the loop coefficients carry rho = 8/7.
     - coefficient sweep with the real thresholds; lf rows; model SNDR rows
     - lf rows met; model SNDR 60.5 and 61.6 dB at tt without mismatch, under 58 dB on 5 of 15
       samples at 40 MHz with the comparators' offsets (pending, see M1)
   * - R2
     - x2 swings to 1.4 V between samples at tt and 2.0 to 2.4 V at ff for inputs of 50% of full
       scale, so op-amp 2 clips and the delay compensation is lost.
     - high
     - Softer coefficients (k2 = 0.80, k1 = 1.60, k0 = 0.70) with the RC trim. The sweep reports the
       continuous peaks of x1 and x2 (0.76 V at most over the trimmed range). DC benches start at zero
       input and ramp the level in.
     - swing_40, swing_20 (whole run from power-down release)
     - met at every corner after the start-up repairs (see C3 and C5)
   * - R3
     - The RC product spreads from 0.735 to 1.31 of nominal. No untrimmed coefficient set holds the
       ff swing and the ss SNDR together.
     - high
     - 4-bit binary MIM trim of C1 and C2 (0.76 to 1.36 of nominal, one code for both modes; 0.69 to
       1.43 since D6). Benches
       at a corner search the code on the first integrator's RC.
     - sweep over the RC factor; dc, swing and wakeup rows at ss and ff
     - replica RC search in every bench with the loop filter (codes 0 to 15); ss sits inside the
       trim's reach since D6
   * - R4
     - A differential-difference preamp with both pairs at 0.8 V runs out of overdrive near 0.2 V,
       so the outer comparators trip at the wrong level and the ideal SQNR falls to 34 dB.
     - high
     - The thresholds come from a res_high_po ladder between vrefp and vrefn. Each comparator
       averages x2p with the mirrored tap and x2n with its tap through equal resistors, so both
       nodes sit near 0.8 V at every threshold and one pair serves all seven.
     - comparator bench: seven thresholds within 20 mV at tt, ss -40 C and ff 85 C
     - met (own rows comparator_thresholds and comparator_decision)
   * - R5
     - Op-amp cells joined only at their inputs and outputs keep their inner pole and feedforward
       zero fixed in hertz, giving 2.5 to 7.6 degrees and 0.1 to 0.9 dB between the modes.
     - high
     - Both cells are joined at every internal node and one cell's currents are cut. MOS stand-ins
       on the joined nodes and a stand-in branch in each resistor bank replace the capacitance that
       the cut devices and the opened branch take with them.
     - lf_gain_match, lf_phase_match, pm rows
     - met with the first integrator extracted
   * - R6
     - The wake-up criterion is tighter than the settled loop's own wander (32-cycle averages move in
       steps of 0.89% of full scale).
     - medium
     - Wake-up is measured at zero differential input through matched source impedances. The final
       value is the mean of the 128 cycles after the 2 us mark, not the planned 512, to keep CI inside
       its time limit. The final value must lie within 1% of zero and codes 3 and 4 must each fill a
       quarter of that record.
     - wakeup row; the model prints the wander against input level
     - model prints the wander (0.95 to 1.12% of FS, Datasheet, section 32-cycle wander); wakeup
       missed at ss with the DWA logic (see M2)
   * - R7
     - Power-down release frees C1 and C2 about 0.3 us before the DAC current exists, so the start
       state is random.
     - high
     - A ready signal from the bias starts a sequence on falling clock edges: the registers are
       freed first and the integrators 9 to 13 periods later, once the DAC references have settled.
       While held, each integrator's outputs and its virtual grounds are shorted pairwise, so x2 is
       zero and the registers hold code 3 or 4; they reset to code 3.
     - wakeup, bias_startup, swing rows from release
     - runs
   * - R8
     - The DC error budget leaves out the return sources, the sqrt(2) of the 20 MHz mode, unit
       mismatch before DWA and the averaging residue, giving 1.92 to 2.2% against 2%.
     - high
     - Push-pull DAC units, so source and sink mismatch goes to common mode only. Each mode is
       budgeted on its own.
     - dc_error_40_mismatch, dc_error_20_mismatch
     - met (0.45 to 1.56% of FS over 5 samples in each mode)
   * - R9
     - The input-to-x2 response contains neither DAC, so the DAC halving went untested.
     - medium
     - lf_ac also drives the DAC path by AC current at both DACs' outputs, each scaled by the unit
       current that its DAC carries in that mode, so the DACs' own halving is in the comparison.
     - lf_gain_match, lf_phase_match
     - runs
   * - R10
     - The register delay is 0.54 to 0.78 ns at ss -40 C, about 1 ns with the driver, and it is a
       fixed time, not a fixed share of the period.
     - medium
     - 1 ns is budgeted. The sweep carries it in both modes and k0 is chosen with it.
     - coefficient sweep; model SNDR rows; lf rows
     - the model carries each corner's register delay from the block runs (0.42 ns at tt, 0.76 ns
       at ss) and the DC benches hand it their own
   * - R11
     - R_ref had no switch, so the input gate's resistance entered the full scale.
     - medium
     - R_ref is two banks exactly like R_in in series, gates on, with both gated ends at the middle
       node near 0.8 V where R_in's gates sit, so R_ref is twice R_in with its switches.
     - dc rows over corners
     - met at every corner (DC error 0.22 to 0.67% of FS)
   * - R12
     - CI time missed the planted faults and the DWA gates (150 to 285 CPU minutes).
     - medium
     - Each bench's CPU time is measured and set as its minutes. Faults aim at short rows held at
       one corner. The long transistor spectrum is a make target.
     - CI duration in each landing's log
     - 87.5 minutes on 8 cores, about 640 CPU minutes, with the model and the logic; the DWA logic nearly
       doubles each clocked run
   * - S1
     - The trim calibration by the variance of the output's first difference at zero input cannot
       see the RC error, because the code alternates 3 and 4 for RC factors from 0.735 to 1.31.
     - high
     - The calibration reads the variance of the first difference of d[6:0] at a DC input of +10% of
       FS, where it moves monotonically with RC, and picks the code nearest the nominal reading.
     - make trim-calibration (model, 40 MHz, RC 0.735, 1 and 1.31)
     - codes 15, 6 and 0, the direct search's; 20 MHz mode and corner parameters not run
   * - S2
     - Wake-up at zero input cannot see a DAC reference that is still settling, because the average
       is zero for any DAC current.
     - medium
     - The wakeup bench reads the current of one DAC1 unit (its cells share every bias line with the
       other six) once a period and requires it within 1% of final from the start of the first
       settled 32-cycle window.
     - wakeup; tests/test_benches.py
     - runs
   * - S3
     - With DWA between the SR latches and the registers, d[6:0] is no longer a thermometer code.
     - medium
     - d[6:0] gets its own falling-edge registers fed from the SR latches ahead of the DWA logic, and
       the logic bench checks the thermometer order.
     - dwa_bench (thermometer order every period)
     - met, 0 failures
   * - S4
     - The optional resonator adds 0.86% of full scale of DC error at 50% input, which the budget
       cannot absorb.
     - medium
     - Both NTF zeros stay at DC. The design has no resonator resistor.
     - dc rows
     - built
   * - C1
     - Resistor-bank gates are standard-Vt at 0.8 V. At ss, 1.62 V, -40 C R_in reads 26 to 73 kOhm instead of 22, and the V-to-I loop has -7 degrees of margin, the bias 4 us of start-up and the DC benches 3.35% of FS of error.
     - high
     - Low-Vt gates in every resistor bank. Opened, both gates sit 0.6 V or more past their off rail, so the low-Vt branch leaks little.
     - pm (V-to-I loop at every corner), dc rows, lf rows
     - runs
   * - C2
     - dac_bias's bias-line pass gates and the op-amp tail-gate pass device are standard NMOS near mid-rail, so DAC1's current took 1.42 us to settle at ss -40 C.
     - medium
     - Low-Vt pass devices in dac_bias and opamp_cell.
     - wakeup (DAC1 current), bias_startup
     - runs
   * - C3
     - The common-mode loops have 13 to 20 dB of gain, so x2's common mode sits at 0.68 to 0.82 V and the outer thresholds move 33 to 60 mV. The comparator bench pinned the common mode at 0.8 V.
     - high
     - A common-mode error amplifier with a mirror load, Miller capacitors from the outputs and a degenerated pair on 1.25 uA, which recovers the common mode at about 6 V/us. The quantizer's thresholds no longer depend on x2's common mode. The comparator bench drives the quantizer at op-amp 2's own output common mode and 30 mV either side, in both modes, with each q loaded by a register.
     - comparator rows, pm_other_loops, swing rows
     - met
   * - C4
     - The full-scale chain matches to 1.11% one sigma (reference copy 0.91%, amplifier offset 0.47%, R_ref against 2 R_in 0.45%, DAC1 units 0.33%).
     - high
     - A larger V-to-I pair with long loads and W50 L20 reference copies: 0.44% one sigma over 30 samples in the sign-off (0.55% on the draws of the run that chose them), the DAC units now the largest term. Not met against the 0.33% one-sigma target; long DAC cells meet it but slow the DAC bias lines past the wake-up row.
     - fullscale_mismatch (the project's own row, 30 samples), dc mismatch rows
     - pending
   * - C5
     - The DACs run into the held integrators at start-up, because the registers hold code 0 while the reference is up; ready comes 0.9 us after release at ss -40 C.
     - high
     - The registers reset to code 3 (one unit off balance). ready needs the reference copy detector and the balanced V-to-I amplifier, with no delay capacitor, and the start sequence counts clock edges after it. The DAC cascode gates start on, so sinks and sources rise together.
     - swing rows from release, wakeup
     - met
   * - C6
     - wakeup passes a dead modulator: a constant code prints settle_us = 0.025.
     - high
     - The final value must lie near zero with codes 3 and 4 each in a quarter of the final record, ready must rise, and DAC1's current must be settled from the window's start.
     - wakeup; tests/test_benches.py (stuck, offset and no-ready cases)
     - runs
   * - C7
     - lf_ac's DAC path is a truncated pulse response, blind to phase, and the phase is taken modulo 180 degrees.
     - medium
     - AC current injection at the DAC outputs with the DACs attached, continuous phase. The register and driver delay belongs to the loop delay and is printed by the retiming bench.
     - lf rows; retiming bench
     - runs
   * - C8
     - pm runs on an ideal bias and hand copies of the op-amp and bias loops.
     - medium
     - The integrators and the bias bring their loop breaks out as ports. pm drives both chains from real bias blocks and opens every loop at those ports, with the design values as defaults.
     - pm rows
     - runs
   * - C9
     - startup watches only op-amp 1 and the DAC references, and ready can rise before the references settle.
     - medium
     - startup watches every bias output in the ramp and the release, compares each with its design value and checks ready's timing.
     - bias_startup
     - met at every corner (0.34 to 0.82 us)
   * - C10
     - power counts the bench's clock buffers and output loads, and its test cannot tell the modes apart.
     - low
     - The fixture has its own supply. The test's load differs between the modes and draws nothing in the first microsecond.
     - power rows; tests/test_benches.py
     - runs
   * - C11
     - The measurement tests pass copies of the decks with levels reversed, dropped or misplaced.
     - medium
     - Tests put the worst level at each of the five positions in turn, place the DC windows between their ramps, and fail stuck, offset and ready-less wake-ups.
     - make test
     - runs
   * - C12
     - xfer40 and xfer20 run with trtol 20 and reltol 2e-3, which change the codes.
     - medium
     - Default tolerances everywhere, bypass in the modulator fixture only.
     - transfer rows
     - runs
   * - C13
     - bit_b leads bit by 0.1 to 0.2 ns in both directions, so one direction is make-before-break and the other break-before-make.
     - medium
     - Both paths have two stages, the splitter inverter on one and an always-on transmission gate on the other. The lead of bit_b on a rising bit now matches its lag on a falling bit within 34 to 42 ps over the corners.
     - retiming bench (bit_skew_asymmetry_ps)
     - runs
   * - C14
     - CI took 107 minutes on 8 cores, about 790 CPU minutes.
     - high
     - Bypass in the clocked runs, shorter DC and wake-up records, default tolerances, the stretch row on the binding row's runs, and a quantizer of 231 transistors with no static bias instead of 399.
     - each landing's CI duration; Benches, section CPU time
     - 47.3 minutes on 8 cores, 348 CPU minutes before the model and the logic (a40e22c); 87.5
       minutes and about 640 CPU minutes with them (9865527); 103.5 minutes and 752 CPU minutes for
       the same decks on a slower machine (3e3a17c); 98.6 minutes and 700 CPU minutes on that machine
       with the repairs of D1 to D9 (6f1df37), over the aim of 90 (pending, ci_two_cores)
   * - M1
     - With device mismatch the model's peak SNDR falls under 58 dB on 5 of 15 samples at 40 MHz
       (56.2 dB at ss) and 1 of 15 at 20 MHz. Nominal thresholds give 62.4 dB on the worst sample.
     - high
     - Not mended: the comparators' offsets (up to 29 mV) need a larger latch input pair behind a lower
       averaging resistance, or a preamp. Trials in Design failures, section Peak SNDR with mismatch
       at ss.
     - sndr_40, sndr_20 (model, 5 samples at each corner)
     - met in 6f1df37 on all 15 samples (worst 59.8 and 59.5 dB) once the thresholds were read as the
       modulator sees them (D2) and the peak came from seed-averaged spectra (D1); the offsets
       themselves stand (D3)
   * - M2
     - With the DWA logic in the loop, the wake-up at ss reads 3.93 us (-40 C) and 4.8 us (85 C):
       at zero input the idle pattern slips (codes 3 and 4 fill 117 to 120 of 128 records).
     - high
     - Not mended yet; see Design failures, section Wake-up at ss with the DWA logic.
     - wakeup
     - pending
   * - D1
     - The model's peak SNDR is the best single-seed figure over seven amplitudes. Four noise seeds
       of the nominal parameters give 61.4 to 63.3 dB at 40 MHz, and the peak sits on the overload
       edge (-1 dBFS 60.5 dB, -0.5 dBFS 58.1 dB, 0 dBFS 44 dB at tt).
     - high
     - Mended. After a single-seed search over seven amplitudes, the model averages the power
       spectra of four noise seeds at each amplitude within 0.5 dB of that peak, in steps of 0.25 dB,
       and prints the peak of the mean spectra with the seeds' spread there (sndr40_spread_db,
       sndr20_spread_db).
     - tests/test_spectrum.py (known tone and white noise over four seeds, twice the noise, power
       averaged rather than decibels in either order, short and garbled records);
       tests/test_model.py (the amplitude grid); sndr rows
     - mended
   * - D2
     - The model's block runs read the inner thresholds 9 to 11 mV inward in the 40 MHz mode, while
       the comparator bench prints 5 mV at most. Nominal thresholds take the tt model from 60.3 to
       61.7 dB.
     - high
     - Mended; neither bench was right. The block runs' split inputs loaded the ladder's taps as the
       modulator never does (7 to 9 mV inward), the comparator bench read each threshold behind its
       200 Ohm source (0.9% outside), and the ladder's correction was the mean of the two modes'
       loads (2 mV). The ladder has a dummy load in the 20 MHz mode and retuned segments; the
       comparator bench reads the level at the quantizer's inputs to 1 mV; the block runs keep the
       seven comparators' arms on x2's common mode to load the ladder and search seven comparators
       that read the taps through copies. At tt every threshold lies within 0.5 mV in both modes on
       both benches. See Design failures, section Quantizer thresholds read differently by the two
       benches.
     - comparator_thresholds; model block runs; tests/test_model_bench.py (thresholds to 1 mV)
     - mended; the agreement at ss and ff is read in the sign-off
   * - D3
     - The enlarged latch of the third SNDR trial fails the comparator bench at ss (decisions of
       4.1 ns, six thresholds not found). The sum nodes cannot settle a larger pair within half a
       period.
     - high
     - Not landed. Of three front ends, 40 kOhm arms with a gain-8 preamp reached 3.6 to 5.0 mV one
       sigma at x2 over 29 samples at ss and passed the comparator, pm and lf_ac benches, but a
       thirtieth sample found no threshold, op-amp 2's gain in the block runs fell from 213 to 66,
       and its sum nodes lag x2 by 2 to 3.4 ns, which the model lacks. See Design failures, section
       Comparator front end for 5 mV of offset at x2. `make comparator-mismatch` gives the landed
       front end's spread.
     - comparator rows; make comparator-mismatch; sndr rows
     - pending (sndr_40, comparator_mismatch)
   * - D4
     - The comparator bench loads each q with one register, while in the modulator each q drives six
       to eight logic inputs and a code register.
     - medium
     - Mended. Each q drives the logic's input cells on the same pins as in the modulator (inv_1,
       three nor2b_1, or4_1, a21o_1, a21oi_1, nor4_1 and seven mux4_1, pointer selects low) and a
       code register; at ss the decision takes 1.96 ns on this load against 1.88 ns on one register.
     - comparator_decision
     - mended
   * - D5
     - The wake-up's final value carries a code unit of truncation error. At ss, 85 C the 128 final
       records hold 447 code units instead of 448, so every window one step high reads 1.116% away.
     - high
     - Mended. The final value is corrected for x1's change across its record (charge balance on C1,
       as in the DC benches); the 32-cycle window and the 1% band are unchanged. At ss, 85 C the same
       run's final reads -0.061% of FS instead of -0.223%, and the wake-up 2.4 us instead of 4.8.
     - tests/test_benches.py (one code unit short: the corrected final and the settling sample; a
       missing trim figure gives none); wakeup
     - mended; the wake-up row stays pending for D6
   * - D6
     - No idle margin at ss. At 85 C x2 reaches +0.225 to +0.256 V at the sampling edges against
       thresholds of +-0.2 V, its mean sits 11 mV high, and the RC product (1.37 of target) is past
       the trim's reach of 1.32.
     - high
     - Partly mended. The trim reaches 1.43 of the nominal product at code 0 (C1 and C2 as 14
       fixed and 1, 2, 4, 8 switched units of 62.8 fF). The wake-up bench prints x2 at the 128
       deciding edges of its final record and the idle margin, now an own row. The mean on x2 is
       not a fixed offset: it follows a dynamic threshold, since the comparators' arms pass x2 to
       the latch 1.5 to 1.8 ns late, an excess loop delay the model lacks. At ss the margin is
       still -64 mV (-40 C) and -55 mV (85 C). See Design failures, section Wake-up at ss with the
       DWA logic.
     - wakeup and wakeup_idle_margin at every corner
     - pending (wakeup, wakeup_idle_margin, model_comparator_lag)
   * - D7
     - The DAC unit sources are low-Vt PMOS (about 2.6% one sigma a cell against 1.0% for the NMOS
       cells), so they carry the DAC term of the full-scale matching.
     - medium
     - Partly mended. The sources are standard-Vt W3 L6 (gate line at 0.32 V at ss, -40 C), the
       NMOS cells have twice the area, and start-up kicks on both DAC bias lines keep the currents
       within 1% 0.8 us after release at ss. The units term fell from 0.41% to 0.28%, the row from
       0.44% to 0.42% (0.375% on 100 samples): the reference diode counts twice, and the bias
       block's copy and amplifier offset terms (about 0.24% together) now stand in the way. See
       Design failures, section Full-scale matching at 0.63% of FS against 0.33%.
     - fullscale_mismatch
     - pending
   * - D8
     - In the 20 MHz mode the transistor side of the agreement takes R_in C1 from the trim replica,
       whose mode pins select the 40 MHz mode, so its charge-balance correction is half the
       model's (about 0.05% of FS).
     - low
     - Mended. The transistor side carries the replica's R_in C1 over to the run's mode by the ratio
       of R_in between the modes that the block runs measure at the same corner.
     - tests/test_model_agreement.py (20 MHz mode: twice the replica's correction); model_agreement_20
     - mended
   * - D9
     - The model's wake-up passes a dead modulator: with ready held off, d stays at zero and the
       run reports a settled final of -1.0 at 0.025 us.
     - medium
     - Mended. The model's wake-up refuses a final record whose mean lies more than 1% of FS from
       zero or in which code 3 or code 4 fills under a quarter, as the wake-up bench does.
     - tests/test_model.py (a dead and a stuck record; the model with ready held off fails)
     - mended
   * - D10
     - The block runs' check on the R_in resistors' noise was widened from 1.3 to 2 of 4kT R_in
       after one ff sample read 1.47, without a cause.
     - medium
     - Traced to two causes, and the bound is back at 0.7 to 1.3. ngspice's per-device input noise
       totals integrate a flat input density with the output density's power law, which reads 1.31
       high behind an integrator. The check now refers each output total through the band integral
       of the squared gain. On that sample the noise analysis's own operating point also failed and
       ngspice fell back to a transient that left op-amp 1 in another state (gain from vin to x1 of
       8 instead of 44). The block deck now goes straight to gmin stepping with 1000 iterations, and a
       transient fallback fails the run. See Design failures, section Block runs' range checks refused real figures.
     - tests of the noise referral and of the log check; model bench at ff, two samples (0.993)
     - mended
   * - D11
     - README and datasheet credited commit 9865527 after the model bench and agreement scripts had
       changed, and the README's Source column said "transistors".
     - low
     - Figures taken from one whole sign-off at the end; Source says extracted, schematic or model.
     - README, Datasheet
     - mended: every figure in both comes from the sign-off of 6f1df37
   * - D12
     - The documents claimed the wake-up at tt and ff for any input, though the bench runs at zero
       input only, and a three-sigma DC error total that rests on an unmeasured op-amp 1 offset.
     - medium
     - Documents corrected.
     - wakeup, zero input
     - pending (wakeup)
