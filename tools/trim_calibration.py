#!/usr/bin/env python3
"""Trim calibration from d[6:0] alone, shown on the real-number model at the RC extremes."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_run  # noqa: E402

LEVEL = 0.1              # DC input, fraction of FS
RECORD = 8192            # periods read at each code
SETTLE = 256             # periods after the input has ramped in
CODES = range(16)
TARGET_SEEDS = 4         # nominal runs averaged for the target reading
RC_FACTORS = [0.735, 1.0, 1.31]
START = 1.2e-6           # input ramps in over 16 periods from here, once the integrators run


def reading(codes):
    """Variance of the output's first difference, in code steps squared."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 2:
        raise model_run.ModelError("record too short for a reading")
    return float(np.var(np.diff(codes)))


def pick_code(readings, target):
    """Code whose reading lies nearest the target; the lower code on a tie."""
    if not readings:
        raise model_run.ModelError("no readings")
    return min(sorted(readings), key=lambda code: abs(readings[code] - target))


def direct_code(rc_factor, nominal_code=6, fixed_units=model_run.TRIM_FIXED_UNITS):
    """Code whose C1 R_in is nearest the nominal product at code 6 (the replica search)."""
    products = {code: rc_factor * (fixed_units + code) / (fixed_units + nominal_code) for code in CODES}
    return min(CODES, key=lambda code: abs(products[code] - 1.0))


def scaled_parameters(source, factor, path):
    """The parameter file with C1 and C2 scaled, which scales R_in C1 and R_12 C2 alike."""
    text = Path(source).read_text()
    for key in ("c1", "c2"):
        pattern = re.compile(rf"^({key}\s*=\s*)(\S+)", re.MULTILINE)
        match = pattern.search(text)
        if match is None:
            raise model_run.ModelError(f"{source}: no {key}")
        text = pattern.sub(lambda found: f"{found.group(1)}{float(found.group(2)) * factor:.6e}", text)
    Path(path).write_text(f"# {source} with c1 and c2 scaled by {factor} (trim_calibration.py)\n" + text)
    model_run.parse_parameters(path)
    return Path(path)


def level_runs(name, params, codes, seeds, mode):
    period = model_run.MODES[mode][0]
    volts = LEVEL * model_run.FULL_SCALE
    points = [(0, 0), (START, 0), (START + 16 * period, volts), (1.0, volts)]
    cycles = int(round(START / period)) + 16 + SETTLE + RECORD
    return [model_run.Run(f"{name}_{code}_{seed}", mode, cycles, code, params, seed=seed, points=points)
            for code in codes for seed in seeds]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default="tests/cases/model_nominal.params")
    parser.add_argument("--mode", choices=sorted(model_run.MODES), default="40")
    parser.add_argument("--work", default="build/trim_calibration")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        work = Path(args.work).resolve()
        executable = model_run.compile_model(work)
        nominal = scaled_parameters(args.params, 1.0, work / "rc_1.params")
        trim_code = model_run.parse_parameters(nominal)["trim_code"]

        # target: the nominal reading at the nominal code
        seeds = [args.seed + 1000 + index for index in range(TARGET_SEEDS)]
        runs = model_run.run_all(executable, work,
                                 level_runs("target", nominal, [trim_code], seeds, args.mode))
        target = float(np.mean([reading(run.codes[-RECORD:]) for run in runs]))
        print(f"# stimulus: DC at {100 * LEVEL:g}% FS, noise on; reading: variance of the first "
              f"difference over {RECORD} periods; {args.mode} MHz mode")
        print(f"trim.target_reading = {target:.4f}")

        misses = 0
        for factor in RC_FACTORS:
            params = scaled_parameters(args.params, factor, work / f"rc_{factor}.params")
            runs = model_run.run_all(executable, work,
                                     level_runs(f"rc{factor}", params, CODES, [args.seed], args.mode))
            readings = {run.trim: reading(run.codes[-RECORD:]) for run in runs}
            found = pick_code(readings, target)
            direct = direct_code(factor)
            print(f"# RC factor {factor}: readings " + " ".join(f"{readings[code]:.3f}" for code in CODES))
            print(f"trim.rc_{factor}.calibrated_code = {found}")
            print(f"trim.rc_{factor}.direct_code = {direct}")
            if abs(found - direct) > 1:
                misses += 1
        print(f"trim.misses = {misses}")
    except model_run.ModelError as error:
        print(f"trim_calibration: {error}", file=sys.stderr)
        return 1
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
