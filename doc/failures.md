# Design failures

Each entry gives what failed, why, and what changed.

## Op-amp cells did not scale with the mode

The first op-amp cut only the tails of the second cell in the 20 MHz mode. The diode loads and mirrors
of both cells stayed joined and shared the first cell's current, so their transconductance fell by
the square root of two instead of two. The integrator-1 crossover moved from 120 MHz to 71 MHz
(a ratio of 1.7, not 2) in the pm bench at tt. The fix puts a source switch under every
current-carrying device of each cell, so the cut cell carries no current at all while its devices stay
on the joined nodes.

## Op-amp 2 had 23 degrees of phase margin

Rz with the capacitance at the second virtual ground (op-amp input pair, resistor-bank gates, trim
switches, DAC output) made a pole near 70 MHz, below the op-amp 2 crossover. The pm bench at tt gave
-5 degrees without a lead capacitor and 23 degrees with 0.15 pF across Rz.
