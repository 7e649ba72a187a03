Design review
=============

The plan was reviewed before circuit work by reviewers who had only the requirements and the plan.
They worked concrete cases through it by hand and with a small sampled-data loop model, and no
circuit was simulated at that stage. A second review of the plan added the cases S1 to S4.
The table keeps each finding, its fix and the bench or run that covers it. The status column says
whether that cover runs now or arrives with the corner work, the layout or the model.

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
     - sweep and lf_ac run now; model rows pending
   * - R2
     - x2 swings to 1.4 V between samples at tt and 2.0 to 2.4 V at ff for inputs of 50% of full
       scale, so op-amp 2 clips and the delay compensation is lost.
     - high
     - Softer coefficients (k2 = 0.80, k1 = 1.60, k0 = 0.70) with the RC trim. The sweep reports the
       continuous peaks of x1 and x2 (0.76 V at most over the trimmed range). DC benches start at zero
       input and ramp the level in.
     - swing_40, swing_20 (whole run from power-down release)
     - tt now; ss and ff with the corners
   * - R3
     - The RC product spreads from 0.735 to 1.31 of nominal. No untrimmed coefficient set holds the
       ff swing and the ss SNDR together.
     - high
     - 4-bit binary MIM trim of C1 and C2 (0.76 to 1.36 of nominal, one code for both modes). Benches
       at a corner search the code on the first integrator's RC.
     - sweep over the RC factor; dc, swing and wakeup rows at ss and ff
     - trim built; search at the corners pending
   * - R4
     - A differential-difference preamp with both pairs at 0.8 V runs out of overdrive near 0.2 V,
       so the outer comparators trip at the wrong level and the ideal SQNR falls to 34 dB.
     - high
     - The thresholds come from a res_high_po ladder between vrefp and vrefn. Each comparator
       compares x2p with one tap and the mirrored tap with x2n, so both of its pairs are balanced at
       the threshold.
     - comparator bench: seven thresholds within 20 mV at ss -40 C and ff 85 C
     - runs now
   * - R5
     - Op-amp cells joined only at their inputs and outputs keep their inner pole and feedforward
       zero fixed in hertz, giving 2.5 to 7.6 degrees and 0.1 to 0.9 dB between the modes.
     - high
     - Both cells are joined at every internal node and one cell's currents are cut.
     - lf_gain_match, lf_phase_match, pm rows
     - runs now on the schematic; extracted with the layout
   * - R6
     - The wake-up criterion is tighter than the settled loop's own wander (32-cycle averages move in
       steps of 0.89% of full scale).
     - medium
     - Wake-up is measured at zero differential input through matched source impedances. The final
       value is the mean of the last 256 cycles, not the planned 512, to keep CI inside its time limit.
     - wakeup row; the model prints the wander against input level
     - wakeup runs now; model print-out pending
   * - R7
     - Power-down release frees C1 and C2 about 0.3 us before the DAC current exists, so the start
       state is random.
     - high
     - A ready signal from the bias starts a sequence on falling clock edges: the registers are
       freed first and the C1 and C2 shorts three edges later. While C2 is shorted, DAC2 through Rz
       closes a loop around the quantizer that settles to codes 3 and 4, so the integrators never
       start from the reset code of zero. The DACs start with the bias, and the shorts carry their
       current until then.
     - wakeup, bias_startup
     - runs now
   * - R8
     - The DC error budget leaves out the return sources, the sqrt(2) of the 20 MHz mode, unit
       mismatch before DWA and the averaging residue, giving 1.92 to 2.2% against 2%.
     - high
     - Push-pull DAC units, so source and sink mismatch goes to common mode only. Each mode is
       budgeted on its own.
     - dc_error_40_mismatch, dc_error_20_mismatch
     - mismatch samples with the corner work
   * - R9
     - The input-to-x2 response contains neither DAC, so the DAC halving went untested.
     - medium
     - lf_ac also takes a one-LSB DAC pulse response in each mode and compares its transform.
     - lf_gain_match, lf_phase_match
     - runs now
   * - R10
     - The register delay is 0.54 to 0.78 ns at ss -40 C, about 1 ns with the driver, and it is a
       fixed time, not a fixed share of the period.
     - medium
     - 1 ns is budgeted. The sweep carries it in both modes and k0 is chosen with it.
     - coefficient sweep; model SNDR rows; lf rows
     - sweep now; model pending
   * - R11
     - R_ref had no switch, so the input gate's resistance entered the full scale.
     - medium
     - R_ref is two banks exactly like R_in in series, gates on, with both gated ends at the middle
       node near 0.8 V where R_in's gates sit, so R_ref is twice R_in with its switches.
     - dc rows over corners
     - built; corners pending
   * - R12
     - CI time missed the planted faults and the DWA gates (150 to 285 CPU minutes).
     - medium
     - Each bench's CPU time is measured and set as its minutes. Faults aim at short rows held at
       one corner. The long transistor spectrum is a make target.
     - CI duration in each landing's log
     - runs now
   * - S1
     - The trim calibration by the variance of the output's first difference at zero input cannot
       see the RC error, because the code alternates 3 and 4 for RC factors from 0.735 to 1.31.
     - high
     - Not built yet. The calibration must use a stimulus whose reading moves monotonically with RC,
       and the model must find the code from d[6:0] alone within one step of the direct RC search.
     - model calibration run (pending)
     - pending
   * - S2
     - Wake-up at zero input cannot see a DAC reference that is still settling, because the average
       is zero for any DAC current.
     - medium
     - Not built yet. The wakeup bench must also require DAC1's reference current to stay within 1%
       of final from the start of the 32-cycle window.
     - wakeup (pending)
     - pending
   * - S3
     - With DWA between the SR latches and the registers, d[6:0] is no longer a thermometer code.
     - medium
     - d[6:0] gets its own falling-edge registers fed from the SR latches ahead of the DWA logic, and
       the logic bench checks the thermometer order.
     - dwa_bench (pending)
     - pending with the DWA logic
   * - S4
     - The optional resonator adds 0.86% of full scale of DC error at 50% input, which the budget
       cannot absorb.
     - medium
     - Both NTF zeros stay at DC. The design has no resonator resistor.
     - dc rows
     - built
