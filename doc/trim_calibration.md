# Trim calibration

C1 and C2 share one 4-bit trim code, and the product finds it from d[6:0] alone. We apply a DC
input of +10% of full scale (80 mV differential, taken from the references), and for each trim code
from 0 to 15 we let the loop settle for 256 periods and read 8192 output codes. The reading is the
variance of the output's first difference, in code steps squared. It measures how much shaped
quantization noise lies at high frequency. A short RC product makes the loop filter more
aggressive and raises the reading; a long one lowers it. The chosen code is the one whose reading
lies nearest the target reading, which is the reading of the nominal design at code 6.

The reference paper (Section II-E) takes the same reading at zero input. On this loop the zero-input
pattern is an idle tone (3 3 4 4 with occasional slips), whose reading barely moves with RC near the
nominal point: over codes 3 to 9 at nominal RC it read 0.56, 0.72, 0.56, 0.57, 0.56, 0.60 and 0.58
(2048 periods each). At +10% FS the pattern stays busy, and the reading falls steadily with RC
through the trim range. The level matters: at 13% FS the reading was not monotonic, and in
4096-period records a 5% change of the level moved the reading by about 0.6 of a code step, so the
level must be set from the references to within about 1%.

| Quantity | Value |
|---|---|
| Stimulus | DC, +10% FS, noise on |
| Settling per code | 256 periods |
| Record per code | 8192 periods (0.2 ms at 40 MHz) |
| Target reading, 40 MHz mode | 0.754 (model, nominal parameters, mean of four seeds) |
| Reading step near the target | about 0.1 per code |

## Result on the model

`make trim-calibration` runs the procedure on the real-number model with the nominal parameters,
C1 and C2 scaled to the RC extremes of the kit, and compares the code with the direct RC search
(the code whose R_in C1 is nearest the nominal product at code 6, as the benches' replica search
does). The run below is from the 40 MHz mode with the C1 and C2 banks of 14 fixed and 1, 2, 4, 8
switched units of 62.8 fF, one seed per RC factor, and took 110 CPU seconds.

| RC factor | Code found from d[6:0] | Direct RC search | Readings at codes 0, 6, 15 |
|---|---|---|---|
| 0.735 | 13 | 13 | 5.34, 2.08, 0.570 |
| 1.0 | 6 | 6 | 4.33, 0.781, 0.304 |
| 1.31 | 1 | 1 | 0.928, 0.313, 0.302 |

At RC 0.735 only the top codes bring the product into the trim's sensitive range, and codes 0 to
5 read far above the target because the loop is close to instability there. At RC 1.31 the reading
is flat from code 6 up, so a code far above the answer cannot be told apart from its neighbours, but
the nearest reading still picks the right one. The 20 MHz mode has not been run through the
procedure, and neither have op-amp gain, threshold offsets or DAC mismatch at the corners.
