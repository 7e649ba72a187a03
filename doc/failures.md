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

lf_ac at tt, 27 C reads 1.39 degrees of phase difference between the modes with the schematic first
integrator and 3.18 degrees with the extracted one (op-amp 2 compensation 3.0; 1.17 and 2.95
degrees with 2.0). The extraction adds 60 and 45 fF on the second-stage and feedforward nodes of
op-amp 1 and lowers its margin from 77 to 68 degrees, and the extra excess phase does not scale
exactly with the mode, since op-amp 1's crossover ratio between modes is 1.87, not 2. It stays on
the pending list with its figures.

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

Driven at op-amp 2's own output common mode and 30 mV either side of it, as the review asked, the
crossed input pairs move the outer thresholds by about 0.7 mV per mV of common mode: at tt,
comparators 0 and 6 sit 21 and 23 mV off with the common mode 30 mV low. Equal gm of the two pairs at
0.5 and 1.1 V, or a floating resistor string between x2p and x2n, would remove it; neither is built. The
bench also found four cases at tt where q was still low at 3 mV over the bracketed threshold, so a
decision can depend on the previous one. Both stay on the pending list.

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
wake-up now settles in 1.28 to 1.55 us. At -40 C the pattern still slips by two steps or leaves codes
3 and 4 (settle 4.45 to 5.18 us), and the row stays pending.

## Start transient at ss, -40 C

dc40 at ss, -40 C reads 1.48 to 1.56 V of integrator swing about 0.4 us after the integrators are
freed, before any input is applied, with Rz at 109 or 125 um and with the input ramp moved later.
The first run at this corner, with the earlier bias block, read 0.93 V. The later ready at that corner
(0.44 us after release, waiting for the balanced V-to-I loop) and the DAC references' last 3% step
near 0.32 us are the suspects; it is not fixed yet.
