"""Charge-balance correction of a windowed DC average of the modulator's output code.

Over a window of N periods the charge that the input puts on C1 minus the charge that DAC1 takes
off it equals C1 times the change of x1. In fractions of full scale:

    input / FS = mean((2n - 7) / 7) + (R_in C1 / T) (x1_end - x1_start) / (N FS)

The codes of records a to b (each read at a rising edge, one period after its decision) enter the
DAC registers on the falling edges at (a - 1/2) T to (b - 1/2) T, so x1 is taken on the falling edge
half a period before record a and on the one half a period after record b. Both ends sit on the same
clock edge, so the integrator's ripple within a period cancels. The virtual ground's own change (x1
over the op-amp's gain) is left out.
"""

import math

FULL_SCALE = 0.8  # differential volts


class CorrectionError(ValueError):
    pass


def corrected_average(average, x1_start, x1_end, cycles, rc_over_period=1.0, full_scale=FULL_SCALE):
    """Window average (fraction of FS) corrected for x1's change across the window (volts)."""
    values = (average, x1_start, x1_end, rc_over_period, full_scale)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise CorrectionError("every input must be a finite number")
    if int(cycles) != cycles or cycles <= 0:
        raise CorrectionError("the window needs a positive whole number of cycles")
    if rc_over_period <= 0 or full_scale <= 0:
        raise CorrectionError("R_in C1 / T and full scale must be positive")
    return average + rc_over_period * (x1_end - x1_start) / (cycles * full_scale)


def window_average(values, x1_at_falling, first, last, rc_over_period=1.0, full_scale=FULL_SCALE):
    """Average of records first..last and its corrected value.

    values[k] is record k in fractions of FS; x1_at_falling[k] is x1 on the falling edge half a
    period before record k, so the window needs x1_at_falling[first] and x1_at_falling[last + 1].
    """
    if not 0 <= first <= last or last + 1 >= len(x1_at_falling) or last >= len(values):
        raise CorrectionError(f"window {first}..{last} does not fit a record of {len(values)}")
    cycles = last - first + 1
    average = sum(values[first : last + 1]) / cycles
    corrected = corrected_average(average, x1_at_falling[first], x1_at_falling[last + 1], cycles,
                                  rc_over_period, full_scale)
    return average, corrected
