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
