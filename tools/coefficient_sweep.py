#!/usr/bin/env python3
"""Loop-coefficient sweep: the sampled second-order loop with continuous states between samples.

Time is in clock periods T and the loop is written as its single-ended equivalent in differential
volts, with R_in = 1 and nominal C1 = C2 = 1. Each op-amp is a single pole (DC gain A0, gain-bandwidth
GBW), the quantizer has the real thresholds, and the NRZ DACs switch half a period plus the register
delay after the sample.
"""

import argparse
import itertools
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spectrum  # noqa: E402

FULL_SCALE = 0.8                    # differential volts, balances DAC code 7
THRESHOLDS = 0.2 * np.arange(-3, 4)  # quantizer thresholds at x2, V
RHO = FULL_SCALE / 0.7              # FS over the code-7 level at x2

OP_GAIN = 10 ** (55 / 20)
GBW_1 = 2 * math.pi * 2.0           # op-amp 1 unity gain at 2 fs, rad per T
GBW_2 = 2 * math.pi * 2.5 / 0.6     # loop unity gain 2.5 fs at a feedback factor near 0.6
REGISTER_DELAY_NS = 1.0             # clock to DAC switch, slow corner

TONE_BIN = 83                       # coherent tone near a third of the band
SETTLE = 256
SUBSTEPS = 4


def components(k2, k1, k0):
    """R12, Rz and R_d2 (FS over DAC2 full-scale current) for nominal RC, or None."""
    r12 = RHO / k2
    a = k0 / (RHO * r12)
    b = k1 / RHO
    discriminant = b * b - 4 * a
    if discriminant < 0:
        return None
    rd2 = (b - math.sqrt(discriminant)) / (2 * a)  # smaller root: more DAC2 current, less Rz
    rz = k0 * rd2 / RHO
    return r12, rz, rd2


def derivative_matrices(r12, rz, rd2, rc):
    """A and B of d[o1, vg1, o2, q]/dt = A s + B [u, v]."""
    c1 = c2 = rc
    p1 = GBW_1 / OP_GAIN
    p2 = GBW_2 / OP_GAIN

    def derivative(state, inputs):
        o1, vg1, o2, q = state
        u, v = inputs

        # first integrator
        i1 = (u - vg1) - v
        do1 = -p1 * (o1 + OP_GAIN * vg1)
        dvg1 = do1 + i1 / c1

        # second integrator, Rz in series with C2
        x1 = -o1
        vg2 = (o2 + rz * (x1 / r12 - v / rd2) + q / c2) / (1 + rz / r12)
        i2 = (x1 - vg2) / r12 - v / rd2
        do2 = -p2 * (o2 + OP_GAIN * vg2)
        return np.array([do1, dvg1, do2, i2])

    a = np.column_stack([derivative(column, (0.0, 0.0)) for column in np.eye(4)])
    b = np.column_stack([derivative(np.zeros(4), column) for column in np.eye(2)])
    return a, b


def discretize(a, b, step):
    """Exact zero-order-hold step by the exponential of the augmented matrix."""
    augmented = np.zeros((6, 6))
    augmented[:4, :4] = a
    augmented[:4, 4:] = b
    matrix = augmented * step
    squarings = max(0, int(math.ceil(math.log2(max(np.abs(matrix).sum(axis=1).max(), 1e-12)))) + 1)
    matrix = matrix / 2 ** squarings
    result = np.eye(6)
    term = np.eye(6)
    for order in range(1, 14):
        term = term @ matrix / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result[:4, :4], result[:4, 4:]


def simulate(cases, samples):
    """Run every case at once; each is a dict of r12, rz, rd2, rc, delay, amplitude, level, ramp."""
    count = len(cases)
    phases = []
    for part in (0, 1):
        phi = np.empty((count, 4, 4))
        gamma = np.empty((count, 4, 2))
        for index, case in enumerate(cases):
            a, b = derivative_matrices(case["r12"], case["rz"], case["rd2"], case["rc"])
            length = 0.5 + case["delay"] if part == 0 else 0.5 - case["delay"]
            phi[index], gamma[index] = discretize(a, b, length / SUBSTEPS)
        phases.append((phi, gamma))

    amplitude = np.array([case["amplitude"] for case in cases])
    level = np.array([case["level"] for case in cases])
    ramp = np.array([case["ramp"] for case in cases])
    offsets = np.array([case.get("offsets", np.zeros(7)) for case in cases])

    state = np.zeros((count, 4))
    feedback = np.zeros(count)
    codes = np.empty((samples, count), dtype=int)
    peak_x1 = np.zeros(count)
    peak_x2 = np.zeros(count)
    omega = 2 * math.pi * TONE_BIN / spectrum.SAMPLES

    for k in range(samples):
        x2 = -state[:, 2]
        code = (x2[:, None] > THRESHOLDS + offsets).sum(axis=1)
        codes[k] = code
        new_feedback = (2 * code - 7) / 7 * FULL_SCALE

        for part, (phi, gamma) in enumerate(phases):
            if part == 1:
                feedback = new_feedback
            for sub in range(SUBSTEPS):
                time = k + (part * 0.5) + (sub + 0.5) / SUBSTEPS * 0.5
                ramp_share = np.minimum(time / np.maximum(ramp, 1e-9), 1.0)
                u = level * ramp_share + amplitude * math.sin(omega * time)
                inputs = np.stack([u, feedback], axis=1)
                state = np.einsum("cij,cj->ci", phi, state) + np.einsum("cij,cj->ci", gamma, inputs)
                peak_x1 = np.maximum(peak_x1, np.abs(state[:, 0]))
                peak_x2 = np.maximum(peak_x2, np.abs(state[:, 2]))
    return codes, peak_x1, peak_x2


def evaluate(sets, rc_values, delay, amplitudes_dbfs):
    """Peak SQNR and continuous peaks at +-50% FS for each set and RC factor."""
    cases = []
    for set_index, (k2, k1, k0, r12, rz, rd2) in enumerate(sets):
        for rc in rc_values:
            base = dict(r12=r12, rz=rz, rd2=rd2, rc=rc, delay=delay, set=set_index)
            for dbfs in amplitudes_dbfs:
                cases.append(dict(base, amplitude=FULL_SCALE * 10 ** (dbfs / 20), level=0.0,
                                  ramp=0.0, kind="tone"))
            for sign in (1, -1):
                cases.append(dict(base, amplitude=0.0, level=sign * 0.5 * FULL_SCALE, ramp=32.0,
                                  kind="dc"))

    codes, peak_x1, peak_x2 = simulate(cases, SETTLE + spectrum.SAMPLES)

    results = {}
    for index, case in enumerate(cases):
        key = (case["set"], case["rc"])
        entry = results.setdefault(key, dict(sqnr=[], swing=0.0))
        if case["kind"] == "tone":
            record = codes[SETTLE:, index].astype(float)
            entry["sqnr"].append(spectrum.sndr_db(record, 1.0, 1.0 / 32))
        else:
            entry["swing"] = max(entry["swing"], peak_x1[index], peak_x2[index])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--clock", type=float, default=40e6, help="clock rate, Hz")
    parser.add_argument("--check", nargs=3, type=float, metavar=("K2", "K1", "K0"),
                        help="evaluate one set over the untrimmed RC range as well")
    args = parser.parse_args(argv)

    delay = REGISTER_DELAY_NS * 1e-9 * args.clock
    amplitudes = [-6.0, -4.0, -3.0, -2.0, -1.0]
    trimmed = [0.95, 1.0, 1.05]

    if args.check:
        grid = [tuple(args.check)]
        rc_values = [0.735, 0.95, 1.0, 1.05, 1.31]
    else:
        grid = itertools.product([0.70, 0.75, 0.80, 0.83],
                                 [1.3, 1.4, 1.5, 1.6, 1.7, 1.8],
                                 [0.5, 0.6, 0.65, 0.7, 0.8, 0.875])
        rc_values = trimmed

    sets = []
    for k2, k1, k0 in grid:
        values = components(k2, k1, k0)
        if values is not None:
            sets.append((k2, k1, k0) + values)

    results = evaluate(sets, rc_values, delay, amplitudes)

    print(f"# clock {args.clock / 1e6:g} MHz, register delay {REGISTER_DELAY_NS} ns, "
          f"op-amp gain {20 * math.log10(OP_GAIN):.0f} dB")
    print("# k2 k1 k0 R12 Rz Rd2 (per R_in) | rc: peak SQNR dB, peak |x1|,|x2| V at +-50% FS")
    summary = []
    for set_index, (k2, k1, k0, r12, rz, rd2) in enumerate(sets):
        row = [f"{k2:.2f} {k1:.2f} {k0:.3f} {r12:.3f} {rz:.3f} {rd2:.3f} |"]
        worst_sqnr = math.inf
        worst_swing = 0.0
        for rc in rc_values:
            entry = results[(set_index, rc)]
            sqnr, _ = spectrum.peak(entry["sqnr"])
            row.append(f"{rc:.3f}: {sqnr:.1f} {entry['swing']:.2f}")
            if rc in trimmed:
                worst_sqnr = min(worst_sqnr, sqnr)
                worst_swing = max(worst_swing, entry["swing"])
        print("  ".join(row))
        if worst_swing <= 0.86:
            summary.append((worst_sqnr, worst_swing, k2, k1, k0, r12, rz, rd2))

    if not summary:
        print("chosen = none: no set holds the swing at 0.86 V")
        return 1

    # single-tone SQNR scatters by a few tenths of a dB, so take the least swing among the best
    top = max(entry[0] for entry in summary)
    near = [entry for entry in summary if entry[0] >= top - 0.25]
    sqnr, swing, k2, k1, k0, r12, rz, rd2 = min(near, key=lambda entry: entry[1])
    print(f"chosen = k2 {k2:.2f} k1 {k1:.2f} k0 {k0:.3f}: worst trimmed peak SQNR {sqnr:.1f} dB, "
          f"worst swing {swing:.2f} V")
    print(f"values at 40 MHz, R_in = 20 kOhm, C = 1.25 pF: R12 = {20 * r12:.2f} kOhm, "
          f"Rz = {20 * rz:.2f} kOhm, DAC2 full scale = {0.4 / (20e3 * rd2) * 1e6:.2f} uA per side")
    return 0


if __name__ == "__main__":
    sys.exit(main())
