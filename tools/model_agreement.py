#!/usr/bin/env python3
"""Model against transistors on the DC benches' 128-cycle averages at +-50% of full scale.

Runs after a DC bench's transistor run, in its folder. It reads the run's codes, x1 at the window
edges, trim code and register delay, runs the block runs at the same corner with that trim code and
register delay, runs the model through the same input with its noise off, corrects both averages
for x1's change across each window (R_in C1 in the run's mode on both sides), and prints model_diff_pct, the worst difference in % of FS.
A mismatch sample prints no agreement figure and runs nothing.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import dc_correction  # noqa: E402
import model_bench  # noqa: E402
import model_run  # noqa: E402

# the DC benches' windows (records) and where x1 is read (see benches/dc40.sp and dc20.sp)
WINDOWS = model_run.DC_TIMING
TARGETS = {"high": 0.5, "low": -0.5}
RUN_FIGURES = ["trim_code", "trim_rc_ns", "register_delay_ns", "x1_high_start", "x1_high_end",
               "x1_low_start", "x1_low_end"]


class AgreementError(RuntimeError):
    pass


def read_figures(log_path, names):
    """Each name's one 'name = number' line in the run's ngspice log (the block runs' reader)."""
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError:
        raise AgreementError(f"no run log {log_path}") from None
    try:
        return {name: model_bench.log_value(text, name) for name in names}
    except model_bench.BlockError as error:
        raise AgreementError(f"{log_path}: {error}") from None


def read_codes(path):
    """Code values (fractions of FS) from ngspice wrdata: time and value columns."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError:
        raise AgreementError(f"no code record {path}") from None
    values = []
    for line in lines:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise AgreementError(f"{path}: garbled line {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise AgreementError(f"{path}: garbled line {line!r}") from None
        if not any(abs(value - (2 * n - 7) / 7) < 1e-6 for n in range(8)):
            raise AgreementError(f"{path}: {value} is not a code value")
        values.append(value)
    return values


def run_header(directory, blocks):
    """The corner's header: signoff writes none for a deck's post script, so it is taken from the
    run's own deck, which starts with it and then includes the cells."""
    try:
        lines = (Path(directory) / "run.sp").read_text().splitlines()
    except OSError:
        raise AgreementError(f"no run deck in {directory}") from None
    ends = [index for index, line in enumerate(lines) if line.strip() == ".include cells.spice"]
    if not ends or not any(line.startswith(".temp") for line in lines[:ends[0]]):
        raise AgreementError(f"{directory}/run.sp does not start with a corner header")
    header = Path(blocks) / "header.spice"
    header.write_text("\n".join(lines[1:ends[0]]) + "\n")
    return header


def transistor_readings(figures, values, mode, r_in_ratio=1.0):
    """Corrected window averages of the transistor run, by window name. The trim replica's mode
    pins select the 40 MHz mode, so r_in_ratio carries its R_in C1 over to the run's mode."""
    period, _, _ = model_run.MODES[mode]
    code = figures["trim_code"]
    if not 0.5 < r_in_ratio < 4:
        raise AgreementError(f"R_in ratio {r_in_ratio} of the mode against 40 MHz is out of range")
    units = model_run.TRIM_FIXED_UNITS
    rc = figures["trim_rc_ns"] * 1e-9 * (units + code) / (units + 6) * r_in_ratio
    readings = {}
    for name, (first, last) in WINDOWS[mode]["windows"].items():
        if last >= len(values):
            raise AgreementError(f"the record has {len(values)} codes, window {name} ends at {last}")
        cycles = last - first + 1
        average = sum(values[first:last + 1]) / cycles
        readings[name] = dc_correction.corrected_average(
            average, figures[f"x1_{name}_start"], figures[f"x1_{name}_end"], cycles, rc / period)
    return readings


def model_readings(params, mode, work):
    """Corrected window averages of the model through the bench's input, noise off."""
    parameters = model_run.parse_parameters(params)
    executable = model_run.compile_model(work)
    last = max(window[1] for window in WINDOWS[mode]["windows"].values())
    run = model_run.Run(f"agreement{mode}", mode, last + 2, parameters["trim_code"], params,
                        points=model_run.dc_points(mode))
    model_run.run_all(executable, work, [run])
    ratio = model_run.rc_over_period(parameters, mode)
    values = model_run.fraction(run.codes)
    readings = {}
    for name, (first, last) in WINDOWS[mode]["windows"].items():
        _, readings[name] = dc_correction.window_average(values, run.x1, first, last, ratio)
    return readings


def worst_difference_pct(transistors, model):
    """Largest |transistors - model| over the windows, % of FS."""
    if set(transistors) != set(model) or not transistors:
        raise AgreementError("the transistor and model readings cover different windows")
    return 100 * max(abs(transistors[name] - model[name]) for name in transistors)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=sorted(WINDOWS), help="40 or 20")
    args = parser.parse_args(argv)

    if os.environ.get("SIGNOFF_SEED", "").strip():
        print("# mismatch sample: no model agreement, block runs and model skipped")
        return 0
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("model_agreement: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    directory = Path(directory)

    try:
        figures = read_figures(directory / "run.log", RUN_FIGURES)
        values = read_codes(directory / "codes.txt")

        blocks = directory / "blocks"
        blocks.mkdir(exist_ok=True)
        header = run_header(directory, blocks)
        parameters = model_bench.block_parameters(
            blocks, header=header, netlist=directory / "cells.spice",
            trim_code=int(figures["trim_code"]),
            register_delay_value=figures["register_delay_ns"] * 1e-9, noise=False)
        params = blocks / "model.params"
        model_bench.write_parameters(params, parameters, parameters["_notes"])
        r_in_ratio = parameters[f"r_in_{args.mode}"] / parameters["r_in_40"]
        transistors = transistor_readings(figures, values, args.mode, r_in_ratio)
        model = model_readings(params, args.mode, blocks / "model")
        difference = worst_difference_pct(transistors, model)
    except (AgreementError, model_bench.BlockError, model_run.ModelError,
            dc_correction.CorrectionError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1

    for name in transistors:
        print(f"# {name} window, corrected average (fraction of FS): transistors "
              f"{transistors[name]:.5f}, model {model[name]:.5f}")
    print(f"model_diff_pct = {difference:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
