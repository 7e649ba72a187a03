#!/usr/bin/env python3
"""Runs the okaloop real-number model in Icarus and prints its figures as 'name = number'."""

import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import dc_correction  # noqa: E402
import spectrum  # noqa: E402

SOURCES = ["model/okaloop.sv", "rtl/modulator_logic.sv", "rtl/dwa.sv", "benches/model_bench.sv"]
FULL_SCALE = 0.8
TONE_BIN = 83            # coherent tone near a third of the band
SETTLE = 320             # periods before the spectrum's record, start sequence included
AMPLITUDES_DBFS = [-6.0, -3.0, -2.0, -1.5, -1.0, -0.5, 0.0]
# C1 and C2 banks: fixed 62.8 fF units, and one more for each step of the trim code
TRIM_FIXED_UNITS = 14

# around the single-seed peak: spectra of four noise seeds averaged at each amplitude
FINE_STEP_DB = 0.25
FINE_REACH_DB = 0.5
FINE_SEEDS = 4
JOBS = 1                 # simulations at a time: one core, as every bench in a sign-off gets

# mode: clock period (s), signal band (Hz), half pin
MODES = {"40": (25e-9, 1.25e6, 0), "20": (50e-9, 625e3, 1)}

# DC benches' timing (benches dc40 and dc20): differential input points (s, V), record windows
DC_TIMING = {
    "40": dict(points=[(0, 0), (1.2e-6, 0), (1.6e-6, 0.4), (4.9e-6, 0.4), (5.5e-6, -0.4)],
               windows={"high": (68, 195), "low": (224, 351)}),
    "20": dict(points=[(0, 0), (1.4e-6, 0), (2.2e-6, 0.4), (8.8e-6, 0.4), (10.0e-6, -0.4)],
               windows={"high": (48, 175), "low": (204, 331)}),
}
RELEASE = 100e-9         # pd falls, as in the transistor benches

WANDER_LEVELS_PCT = [0.0, 0.1, -0.1, 1.0, -1.0, 10.0, -10.0, 35.0, -35.0, 50.0, -50.0, 70.0, -70.0]
WANDER_WINDOW = 32
WANDER_FINAL = 512
WANDER_RECORD = 1024

# DC transfer: each level ramped in over 16 periods from zero, settled 4, averaged over 128
TRANSFER_LEVELS_PCT = [float(level) for level in range(-70, 71, 5)]
TRANSFER_RAMP = 16
TRANSFER_SETTLE = 4
TRANSFER_WINDOW = 128

# wake-up as the wakeup bench: 40 MHz, zero input, one record a period from 0 to 5.3 us, final
# value over the 128 periods after the 2 us mark
WAKEUP_MODE = "40"
WAKEUP_CYCLES = 212
WAKEUP_RELEASE = 4
WAKEUP_FINAL = 84
WAKEUP_WINDOW = 32
WAKEUP_TOLERANCE = 0.01

SINGLE_KEYS = ["trim_code", "c1", "c2", "register_delay", "ready_delay"]
TEXT_KEYS = ["corner", "sample"]
MODE_KEYS = ["r_in", "r_12", "r_z", "opamp1_gain", "opamp1_gbw", "opamp2_gain", "opamp2_gbw",
             "opamp1_offset", "noise_input", "noise_quantizer"]
SEVEN_KEYS = ["dac1_units", "dac2_units", "thresholds"]


class ModelError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# parameter file

def expected_keys():
    keys = {key: 1 for key in SINGLE_KEYS}
    keys.update({key: 1 for key in TEXT_KEYS})
    for mode in MODES:
        keys.update({f"{key}_{mode}": 1 for key in MODE_KEYS})
        keys.update({f"{key}_{mode}": 7 for key in SEVEN_KEYS})
    return keys


def parse_parameters(path):
    """Read 'name = value [value ...]' lines; every key exactly once, numbers where numbers go."""
    expected = expected_keys()
    values = {}
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read parameter file {path}: {error}") from None

    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) < 3 or text[1] != "=":
            raise ModelError(f"{path}:{number}: expected 'name = value'")
        key, items = text[0], text[2:]
        if key not in expected:
            raise ModelError(f"{path}:{number}: unknown key {key}")
        if key in values:
            raise ModelError(f"{path}:{number}: {key} given twice")
        if len(items) != expected[key]:
            raise ModelError(f"{path}:{number}: {key} takes {expected[key]} value(s)")
        if key in TEXT_KEYS:
            values[key] = items[0]
            continue
        try:
            numbers = [float(item) for item in items]
        except ValueError:
            raise ModelError(f"{path}:{number}: {key}: not a number") from None
        if not all(math.isfinite(item) for item in numbers):
            raise ModelError(f"{path}:{number}: {key}: not finite")
        values[key] = numbers if expected[key] > 1 else numbers[0]

    missing = [key for key in expected if key not in values]
    if missing:
        raise ModelError(f"{path}: missing key(s) {', '.join(missing)}")
    code = values["trim_code"]
    if code != int(code) or not 0 <= code <= 15:
        raise ModelError(f"{path}: trim_code must be a whole number from 0 to 15")
    values["trim_code"] = int(code)
    return values


def rc_over_period(parameters, mode, trim_code=None):
    """R_in C1 / T in a mode at a trim code (C1 scales with its fixed units plus the code)."""
    code = parameters["trim_code"] if trim_code is None else trim_code
    c1 = parameters["c1"] * (TRIM_FIXED_UNITS + code) / (TRIM_FIXED_UNITS + parameters["trim_code"])
    return parameters[f"r_in_{mode}"] * c1 / MODES[mode][0]


# ---------------------------------------------------------------------------------------------
# simulation

def compile_model(work):
    work.mkdir(parents=True, exist_ok=True)
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog and vvp are needed")
    executable = work / "model_bench.vvp"
    command = ["iverilog", "-g2012", "-o", str(executable)] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog failed:\n" + result.stdout + result.stderr)
    return executable


class Run:
    """One bench run: its plusargs and, after it, the record."""

    def __init__(self, name, mode, cycles, trim, params, seed=None, amplitude=0.0, points=None):
        self.name = name
        self.mode = mode
        self.cycles = cycles
        self.trim = trim
        self.params = params
        self.seed = seed
        self.amplitude = amplitude
        self.points = points
        self.codes = None
        self.x1 = None


def simulate(executable, work, run):
    period, _, half = MODES[run.mode]
    record = work / f"{run.name}.record"
    arguments = ["vvp", "-n", str(executable), f"+params={run.params}", f"+cycles={run.cycles}",
                 f"+trim={run.trim}", f"+half={half}", f"+period={period * 1e9:.6f}",
                 f"+release={RELEASE * 1e9:.6f}", f"+record={record}", f"+bin={TONE_BIN}",
                 f"+amplitude={run.amplitude:.9e}"]
    if run.seed is None:
        arguments.append("+noise=0")
    else:
        arguments.append(f"+seed={run.seed}")
    if run.points:
        stimulus = work / f"{run.name}.stimulus"
        stimulus.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in run.points))
        arguments.append(f"+stimulus={stimulus}")
    if record.exists():
        record.unlink()

    result = subprocess.run(arguments, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{run.name}.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise ModelError(f"run {run.name} failed:\n{log[-2000:]}")
    run.codes, run.x1 = read_record(record, run.cycles)
    return run


def read_record(path, cycles):
    codes, x1 = [], []
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise ModelError(f"no record {path}") from None
    for line in lines:
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ModelError(f"{path}: garbled line {line!r}")
        codes.append(int(fields[1]))
        x1.append(float(fields[2]))
    if len(codes) != cycles:
        raise ModelError(f"{path}: {len(codes)} records, expected {cycles}")
    if any(not 0 <= code <= 7 for code in codes):
        raise ModelError(f"{path}: code outside 0..7")
    return np.asarray(codes), np.asarray(x1)


def run_all(executable, work, runs):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(lambda run: simulate(executable, work, run), runs))


def fraction(codes):
    return (2.0 * np.asarray(codes, dtype=float) - 7.0) / 7.0


# ---------------------------------------------------------------------------------------------
# figures

def sndr_sweeps(executable, work, params, parameters, seed, modes):
    """Tone runs at every amplitude; for each mode its (dBFS, SNDR, run) list."""
    runs = []
    for mode in modes:
        for index, dbfs in enumerate(AMPLITUDES_DBFS):
            runs.append(Run(f"tone{mode}_{index}", mode, SETTLE + spectrum.SAMPLES,
                            parameters["trim_code"], params, seed=seed + 1000 * int(mode) + index,
                            amplitude=FULL_SCALE * 10 ** (dbfs / 20)))
    run_all(executable, work, runs)

    sweeps = {}
    for mode in modes:
        period, band, _ = MODES[mode]
        sweeps[mode] = [(dbfs, spectrum.sndr_db(fraction(run.codes), 1.0 / period, band), run)
                        for run, dbfs in zip([run for run in runs if run.mode == mode], AMPLITUDES_DBFS)]
    return sweeps


def fine_amplitudes(coarse_peak_dbfs):
    """0.25 dB steps within 0.5 dB of the coarse peak, none above full scale."""
    steps = int(round(FINE_REACH_DB / FINE_STEP_DB))
    levels = [coarse_peak_dbfs + FINE_STEP_DB * step for step in range(-steps, steps + 1)]
    return [level for level in levels if level <= 1e-9]


def averaged_sweeps(executable, work, params, parameters, seed, coarse_peaks):
    """For each mode, (dBFS, SNDR of the mean spectrum, single-seed SNDRs) at each fine amplitude."""
    grids = {mode: fine_amplitudes(peak_dbfs) for mode, peak_dbfs in coarse_peaks.items()}
    runs = {}
    for mode, grid in grids.items():
        for index, dbfs in enumerate(grid):
            runs[mode, index] = [Run(f"fine{mode}_{index}_{draw}", mode, SETTLE + spectrum.SAMPLES,
                                     parameters["trim_code"], params,
                                     seed=seed + 1000 * int(mode) + 100 + 10 * index + draw,
                                     amplitude=FULL_SCALE * 10 ** (dbfs / 20))
                                 for draw in range(FINE_SEEDS)]
    run_all(executable, work, [run for group in runs.values() for run in group])

    sweeps = {}
    for mode, grid in grids.items():
        period, band, _ = MODES[mode]
        sweeps[mode] = []
        for index, dbfs in enumerate(grid):
            records = [fraction(run.codes) for run in runs[mode, index]]
            singles = [spectrum.sndr_db(record, 1.0 / period, band) for record in records]
            sweeps[mode].append((dbfs, spectrum.averaged_sndr_db(records, 1.0 / period, band), singles))
    return sweeps


def sndr(executable, work, params, parameters, seed, modes):
    sweeps = sndr_sweeps(executable, work, params, parameters, seed, modes)

    print("# noise on: input noise and quantizer noise are estimates from the parameter file")
    coarse_peaks = {}
    for mode in modes:
        for dbfs, figure, _ in sweeps[mode]:
            print(f"# {mode} MHz mode, {dbfs:.1f} dBFS, one seed: SNDR {figure:.2f} dB")
        _, index = spectrum.peak([figure for _, figure, _ in sweeps[mode]])
        coarse_peaks[mode] = sweeps[mode][index][0]

    fine = averaged_sweeps(executable, work, params, parameters, seed, coarse_peaks)
    for mode in modes:
        for dbfs, figure, singles in fine[mode]:
            text = " ".join(f"{single:.2f}" for single in singles)
            print(f"# {mode} MHz mode, {dbfs:.2f} dBFS, {FINE_SEEDS} seeds: SNDR {figure:.2f} dB "
                  f"(single seeds {text})")
        best, index = spectrum.peak([figure for _, figure, _ in fine[mode]])
        dbfs, _, singles = fine[mode][index]
        if index == len(fine[mode]) - 1 and dbfs < -1e-9:
            print(f"# {mode} MHz mode: the peak is at the largest amplitude tried")
        print(f"# {mode} MHz mode: peak at {dbfs:.2f} dBFS, seeds from {min(singles):.2f} "
              f"to {max(singles):.2f} dB")
        print(f"sndr{mode}_db = {best:.3f}")
        print(f"sndr{mode}_spread_db = {max(singles) - min(singles):.3f}")


def dc_points(mode):
    points = DC_TIMING[mode]["points"]
    return points + [(points[-1][0] + 1.0, points[-1][1])]


def dc(executable, work, params, parameters, modes):
    runs = []
    for mode in modes:
        last = max(window[1] for window in DC_TIMING[mode]["windows"].values())
        runs.append(Run(f"dc{mode}", mode, last + 2, parameters["trim_code"], params,
                        points=dc_points(mode)))
    run_all(executable, work, runs)

    print("# noise off; averages in fractions of FS, corrected by charge balance on C1")
    for run in runs:
        ratio = rc_over_period(parameters, run.mode)
        values = fraction(run.codes)
        readings = []
        for name, (first, last) in DC_TIMING[run.mode]["windows"].items():
            target = 0.5 if name == "high" else -0.5
            average, corrected = dc_correction.window_average(values, run.x1, first, last, ratio)
            readings.append((corrected, target))
            print(f"dc{run.mode}.{name}_average = {average:.6f}")
            print(f"dc{run.mode}.{name}_corrected = {corrected:.6f}")
            print(f"dc{run.mode}.{name}_x1_start_v = {run.x1[first]:.6f}")
            print(f"dc{run.mode}.{name}_x1_end_v = {run.x1[last + 1]:.6f}")
        print(f"dc{run.mode}.error_pct = {dc_error_pct(readings):.4f}")


def dc_error_pct(readings):
    """Worst distance of corrected averages from their targets, % FS."""
    if not readings:
        raise ModelError("no DC windows")
    return 100 * max(abs(value - target) for value, target in readings)


def wander(executable, work, params, parameters, modes):
    runs = []
    for mode in modes:
        period = MODES[mode][0]
        start = 1.2e-6 if mode == "40" else 1.4e-6
        for index, level in enumerate(WANDER_LEVELS_PCT):
            volts = level / 100 * FULL_SCALE
            points = [(0, 0), (start, 0), (start + 16 * period, volts), (1.0, volts)]
            cycles = int(round((start + 16 * period) / period)) + 256 + WANDER_RECORD
            runs.append(Run(f"wander{mode}_{index}", mode, cycles, parameters["trim_code"], params,
                            points=points))
    run_all(executable, work, runs)

    print("# noise off; settled 256 periods after the ramp; final value: mean of the last "
          f"{WANDER_FINAL} of {WANDER_RECORD} periods")
    print(f"# wander: largest distance of a {WANDER_WINDOW}-period average from the final value, % FS")
    for mode in modes:
        for run, level in zip([run for run in runs if run.mode == mode], WANDER_LEVELS_PCT):
            values = fraction(run.codes[-WANDER_RECORD:])
            figure = wander_pct(values)
            print(f"wander{mode}.{level_label(level)}_pct = {figure:.3f}")


def wander_pct(values, window=WANDER_WINDOW, final=WANDER_FINAL):
    values = np.asarray(values, dtype=float)
    if values.size < max(window, final):
        raise ModelError("record too short for the wander")
    target = values[-final:].mean()
    averages = np.convolve(values, np.ones(window) / window, mode="valid")
    return 100 * np.abs(averages - target).max()


def level_label(level):
    return f"{'p' if level >= 0 else 'm'}{abs(level):g}".replace(".", "p")


def transfer_runs(executable, work, params, parameters, modes, levels=TRANSFER_LEVELS_PCT):
    """128-period averages (fraction of FS) at each DC level, noise off; {mode: [(level %, average)]}."""
    runs = []
    for mode in modes:
        period = MODES[mode][0]
        start = DC_TIMING[mode]["points"][1][0]
        for index, level in enumerate(levels):
            volts = level / 100 * FULL_SCALE
            end = start + TRANSFER_RAMP * period
            cycles = int(round(end / period)) + TRANSFER_SETTLE + TRANSFER_WINDOW
            runs.append(Run(f"transfer{mode}_{index}", mode, cycles, parameters["trim_code"], params,
                            points=[(0, 0), (start, 0), (end, volts), (1.0, volts)]))
    run_all(executable, work, runs)

    results = {}
    for mode in modes:
        results[mode] = [(level, float(fraction(run.codes[-TRANSFER_WINDOW:]).mean()))
                         for run, level in zip([run for run in runs if run.mode == mode], levels)]
    return results


def transfer(executable, work, params, parameters, modes):
    results = transfer_runs(executable, work, params, parameters, modes)
    print(f"# noise off; each level ramped in from zero over {TRANSFER_RAMP} periods, settled "
          f"{TRANSFER_SETTLE}, averaged over {TRANSFER_WINDOW}; averages in fractions of FS")
    for mode in modes:
        for level, average in results[mode]:
            print(f"transfer{mode}.{level_label(level)}_average = {average:.6f}")
        worst = max(abs(100 * average - level) for level, average in results[mode])
        print(f"transfer{mode}.error_pct = {worst:.4f}")


def window_averages(values, release, window=WAKEUP_WINDOW):
    """Averages of every window that starts at or after release, each with the periods from
    release to the end of its last record."""
    values = np.asarray(values, dtype=float)
    if not 0 <= release or values.size < release + window:
        raise ModelError("record too short for a window after release")
    averages = np.convolve(values[release:], np.ones(window) / window, mode="valid")
    periods = np.arange(window, window + averages.size)
    return periods, averages


def settle_periods(values, release, first_final, window=WAKEUP_WINDOW, tolerance=WAKEUP_TOLERANCE):
    """Periods from release to the end of the last window whose average lies outside tolerance of
    the final value (the mean from first_final to the end), and that final value. As in the wakeup
    bench, a record that never leaves the tolerance reads one period."""
    values = np.asarray(values, dtype=float)
    if not release < first_final < values.size:
        raise ModelError("final window outside the record")
    final = values[first_final:].mean()
    periods, averages = window_averages(values, release, window)
    outside = np.nonzero(np.abs(averages - final) > tolerance)[0]
    settled = periods[outside[-1]] if outside.size else 1
    return int(settled), float(final)


def check_alive(values, first_final, tolerance=WAKEUP_TOLERANCE):
    """The wake-up bench's checks on the final record: its mean within tolerance of zero, and
    codes 3 and 4 each at least a quarter of it, as a live modulator at zero input alternates them."""
    record = np.asarray(values, dtype=float)[first_final:]
    if record.size == 0:
        raise ModelError("no final record")
    final = record.mean()
    if abs(final) > tolerance:
        raise ModelError(f"final value {final:.4f} of FS is not near zero: no live start")
    for code in (3, 4):
        count = int(np.count_nonzero(np.abs(record - (2 * code - 7) / 7) < 1e-9))
        if 4 * count < record.size:
            raise ModelError(f"code {code} fills {count} of the {record.size} final records: "
                             "no live start")


def wakeup_run(executable, work, params, parameters, cycles=WAKEUP_CYCLES):
    """Zero-input wake-up in the 40 MHz mode, noise off; the record in fractions of FS."""
    if RELEASE != WAKEUP_RELEASE * MODES[WAKEUP_MODE][0]:
        raise ModelError("release is not on the wake-up record's sample")
    run = Run("wakeup40", WAKEUP_MODE, cycles, parameters["trim_code"], params)
    run_all(executable, work, [run])
    return fraction(run.codes)


def wakeup(executable, work, params, parameters):
    values = wakeup_run(executable, work, params, parameters)
    check_alive(values, WAKEUP_FINAL)
    periods, final = settle_periods(values, WAKEUP_RELEASE, WAKEUP_FINAL)
    period = MODES[WAKEUP_MODE][0]
    print(f"# noise off, zero input, 40 MHz mode; final value over the {values.size - WAKEUP_FINAL} "
          f"periods after the 2 us mark; {WAKEUP_WINDOW}-period averages within "
          f"{100 * WAKEUP_TOLERANCE:g}% FS of it")
    print(f"wakeup40.final = {final:.6f}")
    print(f"wakeup40.settle_us = {periods * period * 1e6:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model parameter file")
    parser.add_argument("--sndr", action="store_true", help="peak SNDR in both modes, noise on")
    parser.add_argument("--dc", action="store_true", help="+-50%% FS DC windows, noise off")
    parser.add_argument("--wander", action="store_true", help="32-period wander against input level")
    parser.add_argument("--transfer", action="store_true",
                        help="128-period averages from -70 to +70%% FS in 5%% steps, noise off")
    parser.add_argument("--wakeup", action="store_true",
                        help="zero-input wake-up in the 40 MHz mode, noise off")
    parser.add_argument("--mode", choices=sorted(MODES), action="append", help="one mode only")
    parser.add_argument("--seed", type=int, help="noise seed (default: SIGNOFF_SEED)")
    parser.add_argument("--work", default="build/model", help="folder for records and logs")
    args = parser.parse_args(argv)
    if not (args.sndr or args.dc or args.wander or args.transfer or args.wakeup):
        parser.error("ask for --sndr, --dc, --wander, --transfer or --wakeup")

    seed = args.seed
    if seed is None and os.environ.get("SIGNOFF_SEED", "").strip():
        seed = int(os.environ["SIGNOFF_SEED"])
    if args.sndr and seed is None:
        parser.error("--sndr needs --seed or SIGNOFF_SEED")
    modes = args.mode or ["40", "20"]

    try:
        params = Path(args.params).resolve()
        parameters = parse_parameters(params)
        work = Path(args.work).resolve()
        executable = compile_model(work)
        if args.sndr:
            sndr(executable, work, params, parameters, seed, modes)
        if args.dc:
            dc(executable, work, params, parameters, modes)
        if args.wander:
            wander(executable, work, params, parameters, modes)
        if args.transfer:
            transfer(executable, work, params, parameters, modes)
        if args.wakeup:
            wakeup(executable, work, params, parameters)
    except (ModelError, dc_correction.CorrectionError, spectrum.SpectrumError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# simulator CPU {usage.ru_utime + usage.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
