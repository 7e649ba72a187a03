# Design failures

Each entry gives what failed, why, and what changed.

## Op-amp cells did not scale with the mode

The first op-amp cut only the tails of the second cell in the 20 MHz mode. The diode loads and mirrors
of both cells stayed joined and shared the first cell's current, so their transconductance fell by
the square root of two instead of two. The integrator-1 crossover moved from 120 MHz to 71 MHz
(a ratio of 1.7, not 2) in the pm bench at tt. Every current-carrying device of each cell now has a
source switch, so the cut cell carries no current while its devices stay on the joined nodes. The
ratio is now 1.87 for op-amp 1, and the rest comes from capacitance that still moves with the mode
(the cut devices' floating sources, the opened resistor branch at the virtual ground). The loop-filter
rows hold with it at tt (lf_ac: 0.05 dB, 0.95 degrees).

## Op-amp 2 had 23 degrees of phase margin

Rz with the capacitance at the second virtual ground (op-amp input pair, resistor-bank gates, trim
switches, DAC output) made a pole near 70 MHz, below the op-amp 2 crossover. The pm bench at tt gave
-5 degrees without a lead capacitor and 23 degrees with 0.15 pF across Rz. The input pair was made
smaller, the trim switches of the capacitor bank moved to the op-amp output side, and the feedforward
degeneration and compensation were set per op-amp. The pm bench now gives 58 to 63 degrees at tt.

## Bias V-to-I loop had 38 to 42 degrees of phase margin

Once the pm bench opened the reference V-to-I loop, its margin read 41.8 degrees at tt and 38.5 at ff
against 45. Its dominant node is the gate line of the reference mirrors. 2 pF of MIM capacitance on
that node brings the margin to 58 to 62 degrees at tt, and the bias still settles in 0.38 us.

## Full scale off by 1.5% from the R_ref bank

R_ref was one resistor bank of twice the length of R_in. The switch and contact heads do not scale
with length, so R_ref came out 1.5% short of twice R_in, and full scale 1.5% large, which costs
1.1% of full scale at 70% input. R_ref is now two banks exactly like R_in in series, with both
switched ends at the middle node near 0.8 V, where R_in's switches sit too.

## DAC start-up after the hold

With the DACs powered down by the hold signal, their reference node overshot after ready and took
0.1 to 0.2 us to settle, while the integrators were already free. The DACs now follow the pd pin and
start with the bias. Until ready, the C1 and C2 shorts carry their current and the registers hold the
code at zero, so the loop still starts from a known state.

## lf_ac read a DAC-path error of 0.54 dB that the loop did not have

The first DAC-path stimulus held the DAC bits at mid-rail and stepped one bit to full. At mid-rail the
split of a unit's current depends on its level, which halves with the mode, so the step was not
exactly half as large in the 20 MHz mode. The bench now holds three units high, three low and one at
mid-rail, and steps a bit from full low to full high. The DAC-path error fell from 0.54 dB to
0.05 dB at tt.

## Benches lost their figures after a long run

Two 25-minute dc runs ended without figures: once because ngspice has no round function and
linearize does not take a derived vector, and once because the supply voltage was not in the save
list. The bench measurements now have known-answer tests (tests/test_benches.py) that run each deck's
own measurement on a programmed output code, with the fixture's real save list.

## Integrator swing of 1.42 V after power-down release

dc40 at tt read 0.45% of DC error but 1.42 V of swing against 1 V. The registers and the integrators
were freed on the same edge, so the integrators first saw the registers' reset code of zero, a full
negative DAC code for up to a period. The start now frees the registers three falling edges before the
integrators. The same run also measured the swing from t = 0, before power-down release; it now
starts at the release.

## Bias V-to-I loop unstable at ss, -40 C

The pm bench reads -7 degrees for the V-to-I loop at ss, -40 C (crossover 18.8 MHz), against 46 to 60
degrees at every other corner and temperature. At the same corner the bias takes 4 us to settle, and
both DC benches read averages 7% short of the input at +-50% of full scale (3.35% of full scale of
error). The loop is the first suspect for the DC error. It is not fixed yet and stands in the pending
list with its figures.

## Wake-up never settles at ff, 85 C

With the typical trim code the RC product at ff, 85 C is about 0.78 of nominal. The integrators swing
to 1.7 V in the DC benches there, and at zero input the code leaves its 3-4 alternation, so no 32-cycle
window stays within 1% of the final value in the 8.5 us run. The trim search at the corners is the fix.

## Bypass gave the stability bench a false operating point

With `.option bypass=1` set for every simulation, the pm bench at tt, -40 C found an operating point
where the constant-gm core sat near its zero-current state (op-amp bias diode at 0.32 V instead of
0.74 V), and op-amp 1 and 2 read 20 and 2 degrees of margin. The same deck without bypass finds the
running state, and a bias-only deck finds it with or without nodesets. Bypass is now set only in the
modulator fixture, where every run starts in power-down and the saving (17%) matters.

## Op-amp 2 lost its margin at ff on the real bias

Fed from the real constant-gm bias instead of an ideal 10 uA, op-amp 2 read 45.7 degrees at ff, 85 C
with the trim search's code 14, against 50. The bias gives more current there, so the crossover
rose to 80 to 87 MHz. Compensation 2.6 gave 49.6 degrees and 3.0 gives 51.6 to 53.3 degrees at ff,
so op-amp 2 now has compensation 3.0 (pm bench, ff, both temperatures).

## The drawn first integrator moved the loop-filter phase match

lf_ac at tt, 27 C read 1.39 degrees of phase difference between the modes with the schematic first
integrator and 3.18 degrees with the extracted one, and 4.00 degrees at ss, 85 C (2.49 of them from
the first integrator, 1.51 from the second), against 3. The error peaked at fs/2 on the input path.
Scratch runs with an ideal op-amp 1, then with ideal capacitors added in the 20 MHz mode only, found
two causes. The cut op-amp cell keeps its gates on the joined nodes, but with floating sources its
devices fall into weak inversion and lose most of their gate capacitance (43 to 54 fF on each
first-stage output, 13 to 14 fF on each input), so the 20 MHz mode ran relatively fast and op-amp 1's
crossover ratio was 1.87, not 2. The opened second branch of each resistor bank took about 45 fF off
the virtual ground in the 20 MHz mode and coupled the input into it. Op-amp 1's extracted wiring only
made the excess phase larger.

Attempts, lf_ac phase and gain with the first integrator extracted: (1) MOS stand-in capacitors on
the first-stage outputs, feedforward mirror gates and inputs whose channel exists only in the 20 MHz
mode, and a stand-in branch in each resistor bank that switches in when the real branch opens:
0.66 degrees at ss, 85 C; (2) the stand-in resistors moved to the start of the resistor row and
supply and mode lines placed beside the virtual-ground tracks: 0.82 to 1.06 degrees at the six
corners, but the wake-up at tt, 85 C went from 1.40 to 5.15 us, because the virtual-ground wiring
to vss became unbalanced (130 against 80 fF) and the zero-input pattern slipped; (3) the track order
restored, the stand-in spines kept 8 um from the virtual grounds: 0.98 to 1.25 degrees at tt, ss and
ff at -40 and 85 C, gain 0.11 to 0.25 dB, pm rows met, wake-up at 85 C 1.30 to 1.65 us. The stand-ins
are in the op-amp and resistor-bank files and drawn in the layout. The largest term left, 0.7 to 0.9
degrees at fs/2, is the coupling inside the switch cells' own source and drain risers.

## Bias V-to-I loop unstable at ss, -40 C (fixed)

The standard-Vt resistor-bank gates were nearly off at ss, 1.62 V, -40 C, so R_ref read far too
high and the V-to-I loop gave -7 degrees. Low-Vt gates in every resistor bank and pass device bring
it to 54.9 degrees there (pm bench, real loads), and 59.5 to 61.9 degrees at the other corners.

## A larger V-to-I amplifier collapsed its margin

For matching, the V-to-I amplifier's pair was made W20 L2 with a W27 L4 load and a 20 uA tail. The
margin fell to 0 to 5 degrees: the pair's gate capacitance on the 40 kOhm reference node made a
second pole, and the load's mirror pole came down too. The pair is now W8 L2 with the first cut's
load and a 10 uA tail, and the larger reference copies' gates plus 2 pF set the dominant pole.

## ready rose during the supply ramp

Without its delay capacitor, ready rose at 0.9 V of supply during the ramp, because the reference
gate line floated low before the core ran and the copies conducted. The start-up node now holds the
gate line at vdd and the detector low until the core runs.

## Layout: resistor bends, heads, via spacing and dummies

The first integrator's layout needed several rounds against DRC and LVS. A 0.35 um snake of two
14 um segments extracted as 23.97 um because each bend reads short, so the degeneration resistor is
drawn as 16.015 um segments (28.2 um extracted). The generator leaves no metal 1 on snake heads, so
the script adds the contact and metal 1 itself. The kit's via1 procedure widened metal 1 into the
next riser (232 spacing errors), so the script draws its own via1 with the wider enclosure along the
riser. A single-unit MIM dummy missed its joining bar, and floating dummies left ngspice to find the
operating point only by a transient fallback, so end dummies are tied to vss. Metal 3 ending under the
compensation MIMs broke capm.11 and capm.2b, so MIM rows are keep-out zones. The standard-cell ground
rail stopped 0.41 um short of the tap cell, which LVS refused.

## Layout: long tracks and coupling cost op-amp 1 its margin

With every net run out to metal-3 lines at the far right, op-amp 1's margin fell to 53.9 degrees on
the extracted cell (81 degrees on the schematic). Local metal-3 lines near each net's terminals and
the second-stage devices next to the axis bring it to 61.9 degrees at ss, -40 C. Alphabetical track
order had put outp beside vgn in every channel (75 fF against 56 fF on the other side); the virtual
grounds now sit on the channel edges and the outputs in the middle.

## Common-mode loops had 13 to 20 dB of gain

The common-mode error amplifier had diode loads, so x1's common mode sat 33 mV and x2's 7 mV under
vcm at tt, and the crossed comparator pairs moved their outer thresholds with it. The amplifier now
has a mirror load and 0.1 pF Miller capacitors from the outputs to its high-impedance node, which
gives 54 to 56 dB of loop gain and keeps x1 and x2 within 5 mV of vcm at tt, ss and ff (our own
probe deck at the new loop break, and the pm bench). A first try with 0.2 pF and a 2.5 uA tail put
the integrator zero near 15 MHz, above the drive stage's pole, and showed a 62 dB peak with rising
phase in the 20 MHz mode; the tail is now 0.25 uA. The 0.2 pF caps also cost op-amp 2 4.7 degrees,
which is why they were halved and the sense bypass caps removed.

## Comparator bench at the real common mode

Driven at op-amp 2's own output common mode and 30 mV either side of it, the crossed input pairs of
the first cut moved the outer thresholds by about 0.7 mV per mV of common mode (comparators 0 and 6
sat 21 and 23 mV off at tt with the common mode 30 mV low), and the bench found decisions still low
at 3 mV over the bracketed threshold, so it printed no figure. The unclean case that could be
reproduced (comparator 2, 20 MHz mode, tt) was numerical: it went away with reltol 1e-4, which the
comparator bench now sets, tightening its tolerance. The bench also clocked its 20 MHz mode at 80 MHz (the period
formula was inverted); it now runs at 50 ns. The quantizer was rebuilt: each comparator forms
(x2p + refn)/2 and (x2n + refp)/2 through four equal resistor arms, so both nodes sit near 0.8 V at
every threshold and one NMOS pair serves all seven; the thresholds are resistor ratios and do not
move with x2's common mode. A StrongARM latch with no static bias drives the SR latch. Attempts:
(1) the SR latch's NAND gates on the latch nodes, ladder correction of the wrong sign: offsets -7 to
+11 mV and unclean decisions, since the held state loaded the latch; (2) the SR latch behind
inverters and the ladder fixed: clean, 5 to 7 mV, 1.04 to 2.07 ns at tt, ss and ff, but fixed
80 kOhm arms broke the mode scaling and lf_ac read 0.50 to 0.53 dB at tt; (3) each arm made of two
160 kOhm branches with matched low-Vt gates, one branch opened in the 20 MHz mode, so x2's load halves
with the op-amp: offsets within 5 mV and decisions 0.90 to 1.89 ns at tt, ss and ff in both modes and
at both common-mode shifts, each threshold approached from both sides after the opposite decision.
The seven comparators now have 231 transistors instead of 399. On two mismatch samples the worst
threshold read 19 mV and one outer comparator lay beyond the bench's 30 mV search (about 10 mV one
sigma against 8 mV before); the rows are held without mismatch, and larger latch pairs or a preamp
would bring it down.

## Bias start-up looked slow at ff, -40 C

The start-up bench showed the core currents at ff, -40 C still outside 2% 0.72 us after ready. The
trapezoidal rule left a decaying point-to-point ring (about 2%, alternating every 2 ns step) on the
metered currents after the pd edge. The start-up bench now integrates with gear, which gives
0.001 us after ready there. No tolerance was changed.

## ready rose before the V-to-I loop regulated

During a supply ramp at 85 C, ready rose at about 1.1 V of supply, before the references reached a
third of their final value, because the detector's threshold follows the core current, which is
still low there. ready now also needs the V-to-I amplifier to be balanced (a half-size copy of its
mirror diode against an eighth of the core current), so it waits until ref_node reaches vrefp.

## The idle pattern at zero input wandered by 1.8% of full scale

With the drawn first integrator, the loop at zero input settled into a period-6 pattern (3 3 3 4 4 4)
at tt, whose 32-cycle averages move by up to two code steps, 1.8% of FS, so the wake-up row was
missed at every corner. The schematic integrator gave a period-4 pattern. A longer Rz (125 against
109 um, k0 from 0.70 to 0.80) brings the extracted loop to period 4 with occasional slips of one
step (a 3.5 us trial at tt). The wake-up bench also averaged its final value over 129 samples, one
more than intended, so even a clean pattern read 0.11% off zero; it now takes exactly 128. At 85 C the
wake-up now settles in 1.28 to 1.55 us. At -40 C the pattern still slipped by two steps or left codes
3 and 4 (settle 4.45 to 5.18 us): at tt, 32-cycle windows one code step below a final value 0.22% of
FS above zero, and at ss a period-10 pattern with codes 2 and 5. Both came from the slow common-mode
recovery after the start (see Start transient at ss, -40 C), which drifted the loop's offset for
microseconds: with the common-mode repairs the same bench settles at -40 C in 1.50 us at tt and
1.70 us at ss, with the final value at zero and a period-4 pattern.

## Start transient at ss, -40 C

dc40 at ss, -40 C read 1.48 to 1.56 V of integrator swing about 0.4 us after the integrators were
freed, before any input, against 1 V. Scratch start-up runs that saved the common-mode nodes found
the cause. At bias start-up the op-amp outputs' common mode fell to 0.5 V, because the common-mode
amplifier started from its power-down state and its 0.25 uA tail slewed refload at about 1 V/us.
The hold switches across C1 and C2 tied each op-amp's input common mode to its output's, so the
low-Vt input pair, with 0.15 V of headroom at that corner, was starved and could not pull the output
back: the common mode stayed near 0.5 V through the hold. At release the DAC reference lines were
still settling (the sink gate overshot by 0.28 V), and their common-mode current took the second
virtual ground to 0.02 V, where op-amp 2 had no gain for about 0.5 us. Attempts, each a scratch
start-up run at ss, -40 C, largest integrator output: (1) Rz of 109 or 125 um and a later input
ramp: 1.48 to 1.56 V. (2) The DAC cascode gates held on in power-down, so both reference diodes
conduct from the first current: overshoot 0.12 V instead of 0.28 V, 1.44 V. (3) The integrators
freed 9 to 13 periods after ready instead of 4 (a divide-by-four from the clock that stops once they
run): 1.30 V. (4) With (2) and (3), the hold made of two pairwise shorts (outputs together, virtual
grounds together) instead of shorts across the capacitors, and refload parked on the mirror's diode
side in power-down: 0.59 V, but the common mode still needed 0.5 us to recover at the slow
amplifier's slew. (5) With (4), the common-mode amplifier's tails raised to 1.25 uA with a 330 kOhm
resistor between their sources, which keeps its gm, and so the loop's zero, where it was: 0.25 to
0.29 V at ss, tt and ff with zero input (start-up runs of 1.3 us), and the common mode recovers
from the DAC references' settling within about 0.1 us, inside the hold. The DC
benches then had to hold their input at zero until the later release (1.09 us at 40 MHz and
1.28 us at 20 MHz at ss, -40 C, where the new bias is slowest); their ramps now start at 1.2 and
1.4 us.

## Full-scale matching at 0.63% of FS against 0.33%

The short full-scale bench (30 mismatch samples at tt) read 0.63% of FS one sigma after the first
repairs, against the project's own limit of 0.33%. Splitting the samples by device gave the V-to-I
amplifier's offset 0.467%, the reference copy 0.457%, the DAC units 0.414% and R_ref 0.11% (on the
draws after the resistor banks gained their stand-in branch, which reshuffled every sample; the
unchanged design reads 0.85% on those draws). Attempts: (1) a larger amplifier pair, W24 L2 with a
20 uA tail and W8 L4.8 loads: the offset term fell to 0.15%, but the V-to-I loop's margin fell to
20 to 34 degrees from the pair's gate capacitance on the 40 kOhm reference node; with a 10 uA tail
and W4 L4.8 loads it is back to 51 to 59 degrees and the term is 0.13%. (2) Reference copies of
W50 L20 in strong inversion: the copy term fell to 0.19%, but the bias start-up at ss, -40 C grew to
1.06 us, so the start kick was doubled to 40 uA and the detector set to a twelfth of the core
current, since the long copies' current lags their gate while it slews (0.82 us at ss, -40 C now;
outputs within 2% 0.05 to 0.085 us after ready). The bench read 0.55% in that run and 0.44% in the
whole sign-off of commit a40e22c, on other draws: the DAC bias gained four devices in between, which
reshuffles every sample, so the two figures come from different draws. (3) Long DAC cells (PMOS
W1.5 L14, NMOS W1 L16): 0.30%, met, but the DAC unit currents then reached 1% only 1.30 us after
release at tt, 85 C, and the wake-up at ff, 85 C went from 1.3 to 5.2 us; reverted. Settling grows
about as the inverse square of the cells' mismatch, so the DAC bias lines would need a start-up
accelerator on both sides to reach 0.33% without losing the wake-up. The row stays pending at 0.44%.

The next round moved the DAC sources to standard Vt. The source cells and the PMOS diode became
pfet_01v8 W3 L6 (W/L 0.5 lifts the gate line to 0.32 V at ss, -40 C, 1.62 V), the NMOS cells took
twice the area at the same W/L (W1.4 L11.2), and start-up kicks went on both mirror lines: a
detector of four cells' W/L against a weak pull-up drives 25 to 120 uA into the reference diode's
node from release, and four source cells against one sink cell's W/L pull the PMOS line down until
about a quarter of its current; both are off in power-down and carry 0.1 fA to 3 pA at rest. On 30
samples at tt the row reads 0.424% (units term 0.280%, from 0.413%), on 100 samples 0.375% (from
0.418%). Trials on the way, DAC currents within 1% after release at ss: (1) standard-Vt W1.5 L6
sources alone: 0.393%, but the gate line sat at 0.27 V at ss, -40 C and left the copy's cascode
20 mV; (2) W3 L6 without a kick: 0.393%, settling slower (1.02 us against 0.85); (3) NMOS W2 L16:
0.318%, met on its draws, but settling 1.39 to 1.50 us, the long-cell failure again; (4) NMOS
W1.41 L11.3 and PMOS W2.1 L8.4: 0.331%, 1.19 us, and 7 mV left on the copy's cascode; (5) NMOS
W2 L16 with the kicks: 0.346% on 100 samples, but the lines then trail the bias's own reference ramp
at ss by their time constant (1.06 to 1.14 us), which the wake-up cannot afford. The premise that
the PMOS cells carried the DAC term was half right: the NMOS units and the PMOS reference copy are
both ratioed to the reference diode, which counts twice. Offset, copy and resistor terms alone give
about 0.24% on 100 samples, so the row needs the bias block's copy and amplifier offset terms down
as well. Thirty samples also move with any netlist change: the same DAC read 0.393% on one set of
draws and 0.497% on another.

## Full scale 4% high at the ff_hot_low crossing

The crossed-corner runs of commit a40e22c read the full scale 4.05% of FS high at ff, 1.62 V, 85 C
with low passives, nearly all of it (3.86%) from the reference copy term; the same bench read 0.49%
there with the earlier W80 L8 copies. An operating point at that crossing (the full-scale deck with
a print of the copies' drains) shows the cause: the pass device's drain sits at 1.19 V, since its
cascode is in triode below ref_node (1.10 V), while DAC1's copy has its drain at 1.10 V. With a gate
drive of 0.91 V, the W/L of 2.5 that the long copies were given needs more than the 0.43 V left to
the pass device, which enters triode, and the loop raises every copy's current to make up for it.
Wider copies, or a pass device whose drain does not depend on its cascode at 1.62 V, are the candidates;
nothing is mended yet, and it is on the pending list.


## The DWA logic doubled the clocked runs' CPU

With the DWA logic in the loop as the flow's kit cells (51 cells, 792 transistors), dc40 at tt took
20.6 CPU minutes against 10.6 without it. A 1.5 us probe of the same deck split the cost: the ten
flip-flops add about 900 Newton iterations and 17 s, the rotator, count and pointer adder about
5,600 iterations and 65 s, since they switch after every decision and the simulator must follow
each ripple. Restricted cell sets, area mapping, dropping the clock-tree and hold cells, and a
pointer updated on the rising edge from the registered code saved at most 12% in the probe, within
its scatter from codes that diverge with any netlist change, so the routed netlist stays. The cost
is on the pending list.

A later trial replaced the 51 cells with an event-driven stand-in for the long DC runs: one ngspice
digital look-up table per cell output holding its truth table, flip-flops, bridges at the ports and
the cells' Liberty input capacitance on each input. Its combinational network rotated and counted as
the RTL for every pointer and level. On a 2.6 us cut of dc40 at tt (release, hold, ramp to +50% FS
and 40 cycles there) it took 392 s of CPU against 346 s for the kit cells on the same machine, with
every core busy. So the logic's cost does not lie in evaluating its transistors; the likeliest
remaining cause, not yet measured, is the time steps that its output edges force, which a stand-in
with edges of its own keeps. The trial was not kept.

## Block runs: a clocked transient of the whole modulator

The first block runs measured the thresholds, the DAC units and the register delay in two clocked
transients of the whole modulator at reltol 1e-4: 300 to 680 CPU seconds a corner against 120, a
"timestep too small" at the start of the transient at tt and a DAC unit drifting past its settling
check at ff. The thresholds and the register delay now come from a small clocked deck with the
quantizer alone and the registers, the DAC units from their cells' currents at the operating point,
and the logic and registers are left out of the block deck: 103 s at tt, 148 s at ss, 81 s at ff.
A unit whose bit sits at mid-rail in the balanced code read 5% low, so that unit is read at a
second balanced code. The agreement's block runs skip the noise analyses (its model runs without
noise).

## Peak SNDR with mismatch at ss

With each sample's untrimmed thresholds, the model's peak SNDR at ss reads 56.2 and 58.0 dB in the
40 MHz mode and 58.0 and 58.3 dB in the 20 MHz mode on the first two samples, against 60.3 and
61.5 dB without mismatch. On the worse sample the thresholds lie up to 29 mV from their levels;
with nominal thresholds and every other figure of that sample the model gives 62.4 dB, and with
equal DAC1 units 56.1 dB, so the comparators' offset is the cause, not the DAC units. The latch's
input pair (2 um2) sits behind the averaging arms, whose 40 kOhm source would slow a larger pair's
sum nodes into the loop delay, so a larger pair needs lower averaging resistance or a preamp. The
SNDR rows stay pending.
Four trials at ss on the first two mismatch samples, the model's block runs with a changed comparator
(40 MHz and 20 MHz peak SNDR; the sign-off read 58.0 and 56.2 dB, and 58.3 and 58.0 dB): (1) latch
input pair W8 L1 (4 times the area): 59.3 and 56.9 dB, and 59.9 and 59.6 dB; (2) cross-coupled
pairs W2 L0.3 (4 times): 58.3 and 57.8 dB, and 59.4 and 59.0 dB; (3) both: 59.7 and 58.5 dB, and
60.6 and 59.7 dB, over 58 dB on both samples; (4) averaging resistors twice as wide (res_high_po
0p69, same squares): 57.8 and 56.4 dB, so the arms' matching is not the cause. Trial 3 is the
candidate; it is not landed, because its decision time, its heavier sum nodes' settling in the loop
and every clocked row need a whole sign-off first. The SNDR rows stay pending.

## Quantizer thresholds read differently by the two benches

The model's block runs read the inner thresholds 9 to 11 mV inward in the 40 MHz mode, while the
comparator bench printed 5 mV at most; neither was right. The block runs put each comparator on
inputs of its own at its own threshold at once. Each ladder tap feeds one arm of comparator j and
one of comparator 6 - j, and with x2 common to them, as in the modulator, their summed current
depends on x2's common mode only; with split inputs it was off by the tap's level over the arm's
resistance, which moved thresholds 1, 2, 4 and 5 inward by 7 to 9 mV (half that at 20 MHz). The
comparator bench read each threshold at its source, behind 200 Ohm, which against the arms' 23 kOhm
a side lies 0.9% outside the level at the quantizer's inputs (the 5 mV at +-0.6 V), and its 2 mV
grid hid the rest. At the inputs, without either artefact, the inner thresholds were still about
2 mV off, inward at 40 MHz and outward at 20 MHz, because the ladder's correction had been set to
the mean of the two modes' loads. The ladder now has a dummy load switched on in the 20 MHz mode
(two 320 kOhm branches, tap 1 to tap 5 and tap 2 to tap 4) and retuned inner segments; the
comparator bench reads the level at the quantizer's inputs to 1 mV and loads each q with the DWA
logic's input cells and the code register; the block runs keep the seven comparators on x2's
common mode to load the ladder and search seven more that read the taps through ideal copies.
A block-run deck that searched the thresholds in turn with x2 common to all (eight edges a step)
agreed as well, but took 186 to 319 s of CPU against 26 s, which sixteen model runs in a sign-off
cannot carry.

## Comparator front end for 5 mV of offset at x2

The latch sees half of (x2 - threshold) through the averaging arms, so its offset doubles at x2:
10 to 14 mV one sigma at ss. Three front ends were tried at ss. (1) A 16 um2 low-Vt preamp on the
existing 160 kOhm arms would meet the offset, but drops the sum-node pole to 25.5 MHz at ss, a lag
of 6.2 ns or a quarter of a period; rejected from its operating point and AC figures, not benched.
(2) 40 kOhm arms (5.7 kOhm a side on x2 at 40 MHz, still halving at 20 MHz) and a gain-5 low-Vt
preamp ahead of a standard-Vt W4 L0.5 latch pair: op-amp 2's margin, the loop-filter match and the
comparator bench at ss held (thresholds within 2.6 mV, decisions 1.10 ns), but two mismatch samples
gave 5.8 mV rms at x2. (3) The same with 40 kOhm preamp loads (gain about 8.4 at ss) and W2 L0.3
cross-coupled latch devices: the comparator bench held at tt, ss and ff (2.89 mV and 1.48 ns at
ss), pm and lf_ac held, and 29 samples at ss gave one sigma of 3.6 to 5.0 mV at x2 (pooled 4.4 mV).
It is not landed: a thirtieth sample found none of its thresholds within 63 mV, not reproduced
outside the sign-off's draw; the arms load op-amp 2 four times as hard (its DC gain in the block
runs falls from 213 to 66 and its bandwidth from 168 to 76 MHz); and the sum-node pole falls from
111 to 78 MHz at 40 MHz and from 83 to 47 MHz at 20 MHz, a lag of 2 to 3.4 ns that the model lacks
and that the wake-up's idle bursts grow with (see Wake-up at ss with the DWA logic). About 0.26 mW
more. The SNDR rows stay on the pending list.

## Wake-up at ss with the DWA logic

In the whole sign-off of commit 9865527 the wake-up read 3.93 us at ss, -40 C and 4.8 us at ss, 85 C,
against 1.70 and 1.65 us in the sign-off of commit a40e22c; tt and ff stayed at 1.375 to 1.525 us.
At zero input the codes 3 and 4 fill only 117 and 120 of the 128 final records, so 32-cycle averages
keep leaving the 1% band well after the loop has settled. A run at ss, 85 C with the rotation
replaced by kit buffers (the output registers kept) read 4.98 us, so the rotation is not the cause.
Two more runs at ss, 85 C narrow it down: the modulator and registers of commit a40e22c with
today's benches read 1.65 us, as in that sign-off, and the pass-through with the d gates put back on
the DAC registers' state nodes read 4.35 us. What was left is the quantizer's outputs, which now
drive the logic's inputs and the output registers instead of the DAC registers alone; but a run
with one kit buffer on each output driving both registers read 5.13 us, so the load is not it
either. The idle pattern at zero input slips on small changes anywhere in the netlist (as the
virtual-ground wiring did in the layout), and at ss it now slips often enough that 32-cycle
averages keep leaving the 1% band. Not traced further; the row is on the pending list.

Two repairs followed. The final value is now corrected for x1's change across its record, as the
DC benches' averages are: at ss, 85 C that alone took the same run from 4.8 to 2.4 us (final
-0.061% of FS instead of -0.223%), while ss, -40 C stayed at 3.93 us. The trim's reach went from
1.32 to 1.43 of the nominal product at code 0 (C1 and C2 as 14 fixed units of 62.8 fF and 1, 2, 4,
8 switched ones, code 6 still 1.25 pF, steps of 5% instead of 4%). On the wake-up bench without
mismatch the new bank read 4.7 us at ss, 85 C, 5.15 us at ss, -40 C and 5.2 us at tt, 85 C, where
the last sign-off read 1.525 us; tt, -40 C, ff, -40 C and ff, 85 C read 1.375 to 1.525 us. In
every failing run the start is clean by 1.5 to 1.7 us, and then a single burst of codes 2 and 5 in
the final record (4 4 4 3 2 4 5 3 3 3) moves one late 32-cycle average by two code units (1.79% of
FS); where the burst falls moves with any small change. The bench now prints x2 at the 128 deciding
edges of the final record: the idle margin against +-0.2 V is -42 mV (ss, 85 C), -68 mV
(ss, -40 C), -58 mV (tt, 85 C) and -50 mV (ff, -40 C), against -56 and -110 mV at ss on the old
bank. So the RC being out of the trim's reach was not the cause of the bursts.

The mean of x2 over the idle record (+10.6 to +29 mV, and -15 mV on the old bank at ss, -40 C) is
not a fixed offset: in the real-number model the idle orbit's mean follows the middle comparator's
threshold, and in the transistor runs a 3 was decided at x2 = +10 mV and a 4 at x2 = -11 mV at the
clock edge, which no static threshold can do. An AC run of one comparator shows why: its averaging
arms pass x2 to the latch 1.48 ns late at tt, 85 C and 1.72 to 1.76 ns at ss, and attenuate it by
8% at ss, -40 C (0.458 instead of 0.5). That is an excess loop delay of about 7% of a period, which
the model lacks; with a 2 ns lag added to a scratch copy of the model on the parameters of ss sample
1, bursts rose from 12 to 54 to 89 in 1,916 cycles and x2 reached +-0.23 V. The cure belongs to the
quantizer's front end (shorter arms' delay) and then to the compensation path's Rz.

A third attempt came from the DAC side: standard-Vt source cells with start-up kicks on both DAC
bias lines (see Full-scale matching at 0.63% of FS against 0.33%) bring one DAC1 unit's current
within 1% 0.8 us after release at ss, -40 C, against 0.9 us before; on the old C1 bank that run read
1.925 us there and 3.85 us at 85 C. With the new bank, the DAC change and the quantizer's repaired
thresholds together, the sign-off of commit 6f1df37 reads 3.9 us (ss, -40 C) and 5.1 us (ss, 85 C),
1.25 to 1.5 us at tt and ff, with idle margins of -64 and -55 mV at ss. The row stays pending.

## Wake-up at tt and ff with a DC input

The wakeup bench runs at zero input only, so the sign-off showed the row met at tt and ff. With a DC
input of +-50% of FS at tt and ff, bursts in the settled code move single 32-cycle averages more
than 1% of FS from the final value, so the row fails at both. The cause is the one above, bursts
that no faster settling removes. Only the documents changed; the row stays pending.

## Block runs' range checks refused real figures

In the sign-off of commit 9865527 two of the block runs' checks for a failed measurement refused
figures that were real. The R_in resistors' thermal noise read 1.47 of 4kT R_in on one ff mismatch
sample (1.29 on the others at ff) against a bound of 1.3, so that sample gave no SNDR. The planted
DAC fault's unit of twice the current lay outside the unit currents' 40% band, so the fault stopped
the run instead of moving the model's SNDR. The unit currents are now bounded at a quarter to four
times design, since a mis-wired unit is a circuit's figure that the model must show.

The noise bound was first widened to 2 without a cause, and is back at 0.7 to 1.3. The cause was in
ngspice, not in the kit or the circuit. A lone res_high_po gives exactly 4kTR at -40, 27 and 85 C,
at tt and with the ff header, and the block deck at ff read 1.29 at 27 C as well as at 85 C. The
check summed ngspice's per-device input-referred totals (inoise_total_*). For each step of the
sweep ngspice takes the power law of the output density and applies it to the input-referred
value, so behind an integrator (output density as 1/f^2) a flat input density is integrated as if
it rose toward the lower point. On a resistor behind a 1 nF pole with ten linear points from
125 kHz to 1.25 MHz the input total reads 1.312 of 4kTR times the band, against 1.012 with 200 points
a decade; the mean of f_k/f_(k-1) over the ten points is 1.314. The check now refers each
contributor's output total (which ngspice integrates correctly) through the band integral of the
squared gain. The block deck at ff then reads 0.993 at 85 C and 0.993 at 27 C, just under 1 because
the bank's switches carry part of R_in (0.941 at ss, -40 C). The model's noise figure itself, the
mean of the pointwise input density, was not affected by this.

The ff sample that read 1.47 still read 1.43 with the corrected referral, and there the noise figure
was wrong as well. In its noise run the gain from vin to x1 was 8.3 at 125 kHz against 44.5 in the AC
run at the same settings. The noise analysis computes its own operating point, and on that sample
Newton, gmin and source stepping all failed within the default 100 iterations, so ngspice silently
fell back to a transient that left op-amp 1 in another state (its devices at a third of their
current). The explicit operating point of the same deck converges by gmin stepping. The block deck now
skips the plain Newton iteration, which fails for every operating point there, and allows 1000
iterations. The sample then reads 0.993, like the others, and 58.75 dB at 40 MHz, and the block deck
costs 47 to 52 CPU seconds at ff as before. A log in which ngspice falls back to a transient now fails
the block runs.
