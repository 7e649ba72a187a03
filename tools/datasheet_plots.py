#!/usr/bin/env python3
"""Draws the datasheet's plots into doc/plots/ from the model and from named bench runs."""

import argparse
import hashlib
import io
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_run  # noqa: E402
import spectrum  # noqa: E402

WIDTH_INCHES = 8.0
DPI = 100                   # 800 pixels wide
LARGEST_PNG = 60_000        # bytes

LF_FILE = "lf_responses.txt"
LF_COLUMNS = 16
LF_TRACES = ["input20_db", "input20_rad", "input40_db", "input40_rad",
             "dac20_db", "dac20_rad", "dac40_db", "dac40_rad"]

TRANSFER_LEVELS_PCT = [-70.0, -35.0, 0.0, 35.0, 70.0]
TRANSFER_LINE = re.compile(r"^averages at -70, -35, 0, \+35, \+70% FS:(.*)$")

WAKEUP_FILE = "wakeup_codes.txt"
CODE_LEVELS = [(2 * n - 7) / 7 for n in range(8)]


class PlotError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------
# readers

def read_numbers(path, columns):
    """Rows of exactly `columns` finite numbers; a missing, empty or garbled file fails."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise PlotError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}:{number}: not finite")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path}: no data")
    return np.asarray(rows)


def read_lf_responses(path):
    """The lf_ac bench's responses: frequency in the 20 MHz mode and each trace, phase in degrees.

    ngspice's wrdata writes a scale column before every vector, so the file holds eight pairs
    (frequency, value). Every pair must carry the same frequency, because the 40 MHz vectors were
    written against the 20 MHz sweep's points, which are half their own frequencies.
    """
    table = read_numbers(path, LF_COLUMNS)
    frequency = table[:, 0]
    if not np.allclose(table[:, 0::2], frequency[:, None], rtol=1e-9, atol=0):
        raise PlotError(f"{path}: the frequency columns differ")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise PlotError(f"{path}: frequencies must be positive and rise")
    responses = {"frequency20": frequency, "frequency40": 2 * frequency}
    for index, name in enumerate(LF_TRACES):
        values = table[:, 2 * index + 1]
        if name.endswith("_rad"):
            responses[name.replace("_rad", "_deg")] = np.degrees(values)
        else:
            responses[name] = values
    return responses


def read_transfer_averages(path):
    """The five 128-cycle averages (fractions of FS) that an xfer bench prints in its run.log."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    found = [match.group(1) for match in map(TRANSFER_LINE.match, (line.strip() for line in lines))
             if match]
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines of averages, expected one")
    try:
        averages = [float(field) for field in found[0].split()]
    except ValueError:
        raise PlotError(f"{path}: garbled averages {found[0].strip()!r}") from None
    if len(averages) != len(TRANSFER_LEVELS_PCT) or not all(math.isfinite(a) and abs(a) <= 1 for a in averages):
        raise PlotError(f"{path}: expected five averages within full scale, got {found[0].strip()!r}")
    return list(zip(TRANSFER_LEVELS_PCT, averages))


def read_wakeup_codes(path):
    """The wakeup bench's code value a period (fractions of FS), from the time 0 record on."""
    table = read_numbers(path, 2)
    times, values = table[:, 0], table[:, 1]
    period = model_run.MODES[model_run.WAKEUP_MODE][0]
    if not np.allclose(times, period * np.arange(len(times)), rtol=0, atol=period * 1e-3):
        raise PlotError(f"{path}: records are not one a period from time 0")
    distance = np.abs(values[:, None] - np.asarray(CODE_LEVELS)[None, :]).min(axis=1)
    if np.any(distance > 1e-6):
        raise PlotError(f"{path}: a value is not a code level (2n - 7)/7")
    if len(values) <= model_run.WAKEUP_FINAL:
        raise PlotError(f"{path}: {len(values)} records, too few for the final value")
    # the bench takes its final value over exactly 128 records
    return values[: model_run.WAKEUP_FINAL + 128]


def run_file(directory, name):
    path = Path(directory) / name
    if not path.is_file():
        raise PlotError(f"no {name} in {directory}")
    return path


def run_conditions(directory):
    """The conditions line that ngspice prints from a signoff deck's title, where there is one."""
    path = Path(directory) / "run.log"
    if path.is_file():
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"^Circuit: \* run at (.+)$", line.strip())
            if match:
                return match.group(1)
    return "conditions not in a run.log"


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


# ---------------------------------------------------------------------------------------------
# plots

def matplotlib_pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3,
                            "lines.linewidth": 1.0, "savefig.dpi": DPI})
    return pyplot


def save(pyplot, fig, path):
    fig.tight_layout()
    image = io.BytesIO()
    fig.savefig(image, format="png", dpi=DPI)
    pyplot.close(fig)

    # a 64-colour palette keeps the noisy spectra small
    from PIL import Image, PngImagePlugin
    image.seek(0)
    note = PngImagePlugin.PngInfo()
    note.add_text("Description", "Generated by tools/datasheet_plots.py; sources in sources.md")
    Image.open(image).convert("RGB").quantize(colors=64).save(path, optimize=True, pnginfo=note)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise PlotError(f"{path}: {size} bytes, over {LARGEST_PNG}")


def plot_spectra(path, sweeps):
    """Hann-window spectrum of the peak-SNDR record of each mode, dB against a full-scale sine."""
    pyplot = matplotlib_pyplot()
    fig, axes = pyplot.subplots(figsize=(WIDTH_INCHES, 4.2))
    # a full-scale sine of amplitude 1 gives N/4 in its Hann-window bin
    reference = (spectrum.SAMPLES / 4) ** 2
    lines = []
    for mode, colour in (("40", "C0"), ("20", "C3")):
        dbfs, sndr, run = max(sweeps[mode], key=lambda item: item[1])
        period, band, _ = model_run.MODES[mode]
        power = spectrum.power_spectrum(model_run.fraction(run.codes))
        bins = np.arange(1, power.size)
        frequency = bins / (spectrum.SAMPLES * period)
        level = 10 * np.log10(np.maximum(power[1:], 1e-30) / reference)
        axes.semilogx(frequency / 1e6, level, colour, linewidth=0.6,
                      label=f"{mode} MHz mode, {dbfs:g} dBFS tone, SNDR {sndr:.1f} dB")
        axes.axvline(band / 1e6, color=colour, linestyle="--", linewidth=0.8)
        lines.append((mode, dbfs, sndr))
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dB against a full-scale sine")
    axes.set_ylim(-140, 5)
    axes.set_title("Model output spectra at the peak SNDR, 8192 samples, Hann window "
                   "(dashed: band edges)")
    axes.legend(loc="lower right")
    save(pyplot, fig, path)
    return lines


def plot_lf(path, responses):
    pyplot = matplotlib_pyplot()
    fig, axes = pyplot.subplots(2, 2, figsize=(WIDTH_INCHES, 5.6), sharex=True)
    f20 = responses["frequency20"] / 1e6
    for column, (path_name, unit) in enumerate((("input", "dB (V/V)"), ("dac", "dB (V/A)"))):
        gain, phase = axes[0, column], axes[1, column]
        gain.semilogx(f20, responses[f"{path_name}40_db"], "C0", marker="o", markersize=3,
                      label="40 MHz mode at 2f")
        gain.semilogx(f20, responses[f"{path_name}20_db"], "C3", linestyle="--", marker="x",
                      markersize=4, label="20 MHz mode at f")
        phase.semilogx(f20, responses[f"{path_name}40_deg"], "C0", marker="o", markersize=3)
        phase.semilogx(f20, responses[f"{path_name}20_deg"], "C3", linestyle="--", marker="x",
                       markersize=4)
        title = "input to x2" if path_name == "input" else "DAC outputs to x2"
        gain.set_title(f"Loop filter, {title}")
        gain.set_ylabel(f"gain, {unit}")
        phase.set_ylabel("phase (deg)")
        phase.set_xlabel("f, 20 MHz mode (MHz)")
        gain.legend(loc="upper right")
    save(pyplot, fig, path)


def plot_transfer(path, model, transistors):
    """Model averages against level in both modes, with the xfer benches' five points."""
    pyplot = matplotlib_pyplot()
    fig, (top, bottom) = pyplot.subplots(2, 1, figsize=(WIDTH_INCHES, 5.6), sharex=True)
    for mode, colour in (("40", "C0"), ("20", "C3")):
        levels = np.array([level for level, _ in model[mode]])
        averages = np.array([average for _, average in model[mode]])
        top.plot(levels, 100 * averages, colour, label=f"model, {mode} MHz mode")
        bottom.plot(levels, 100 * averages - levels, colour, marker=".", label=f"model, {mode} MHz mode")
        if mode in transistors:
            points = np.array(transistors[mode])
            top.plot(points[:, 0], 100 * points[:, 1], colour, linestyle="none", marker="s",
                     markerfacecolor="none", label=f"transistors, xfer{mode}")
            bottom.plot(points[:, 0], 100 * points[:, 1] - points[:, 0], colour, linestyle="none",
                        marker="s", markerfacecolor="none", label=f"transistors, xfer{mode}")
    for limit in (-2, 2):
        bottom.axhline(limit, color="k", linestyle=":", linewidth=0.8)
    top.set_ylabel("128-cycle average (% FS)")
    bottom.set_ylabel("average - input (% FS)")
    bottom.set_xlabel("DC input (% FS)")
    note = "" if transistors else " (model only)"
    top.set_title(f"DC transfer{note}; dotted: the specification's 2% FS")
    top.legend(loc="upper left")
    errors = [abs(100 * average - level) for points in list(model.values()) + list(transistors.values())
              for level, average in points]
    bottom.set_ylim(-max(2.5, 1.1 * max(errors)), max(2.5, 1.1 * max(errors)))
    save(pyplot, fig, path)


def plot_wakeup(path, values, source):
    period = model_run.MODES[model_run.WAKEUP_MODE][0]
    periods, averages = model_run.window_averages(values, model_run.WAKEUP_RELEASE)
    settle, final = model_run.settle_periods(values, model_run.WAKEUP_RELEASE, model_run.WAKEUP_FINAL)
    time_us = periods * period * 1e6
    pyplot = matplotlib_pyplot()
    fig, axes = pyplot.subplots(figsize=(WIDTH_INCHES, 3.8))
    axes.step(time_us, 100 * averages, "C0", where="post", label=f"32-cycle average, {source}")
    axes.axhspan(100 * final - 1, 100 * final + 1, color="C2", alpha=0.2, label="final value +-1% FS")
    axes.axvline(settle * period * 1e6, color="C0", linestyle="--", linewidth=0.8,
                 label=f"settled at {settle * period * 1e6:.3f} us")
    axes.axvline(2.0, color="k", linestyle=":", linewidth=0.8, label="the specification's 2 us")
    axes.set_xlabel("time from power-down release (us)")
    axes.set_ylabel("average (% FS)")
    axes.set_title(f"Wake-up at zero input, 40 MHz mode ({source})")
    axes.set_xlim(0, time_us[-1])
    axes.legend(loc="lower right")
    save(pyplot, fig, path)
    return settle * period * 1e6, final


# ---------------------------------------------------------------------------------------------
# sources

def shown(path):
    path = Path(os.path.abspath(path))
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def write_sources(path, rows, notes):
    lines = ["<!-- Generated by tools/datasheet_plots.py; do not edit. -->", "",
             "# Sources of the datasheet's plots", "",
             "| Plot | Source | Run or input | File read (SHA-256, first 12) |",
             "|---|---|---|---|"]
    lines += [f"| {plot} | {source} | {run} | {read} |" for plot, source, run, read in rows]
    lines += [""] + notes + [""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROOT / "tests/cases/model_nominal.params"),
                        help="model parameter file")
    parser.add_argument("--seed", type=int, default=1, help="noise seed of the spectra")
    parser.add_argument("--lf-run", required=True, help="lf_ac run directory (holds lf_responses.txt)")
    parser.add_argument("--xfer40-run", help="xfer40 run directory (holds run.log)")
    parser.add_argument("--xfer20-run", help="xfer20 run directory (holds run.log)")
    parser.add_argument("--wakeup-run", help="wakeup run directory (holds wakeup_codes.txt)")
    parser.add_argument("--out", default=str(ROOT / "doc/plots"), help="folder for the plots")
    parser.add_argument("--work", default=str(ROOT / "build/datasheet"), help="folder for model records")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    rows, notes = [], []
    try:
        # bench files first, so a bad run fails before the model runs
        lf_path = run_file(args.lf_run, LF_FILE)
        responses = read_lf_responses(lf_path)
        transistors, transfer_reads = {}, []
        for mode, directory in (("40", args.xfer40_run), ("20", args.xfer20_run)):
            if directory:
                log = run_file(directory, "run.log")
                transistors[mode] = read_transfer_averages(log)
                transfer_reads.append((mode, log))
        wakeup_values = None
        if args.wakeup_run:
            wakeup_path = run_file(args.wakeup_run, WAKEUP_FILE)
            wakeup_values = read_wakeup_codes(wakeup_path)

        params = Path(args.params).resolve()
        parameters = model_run.parse_parameters(params)
        label = f"model, {shown(params)} (corner {parameters['corner']}, sample {parameters['sample']})"
        work = Path(args.work).resolve()
        executable = model_run.compile_model(work)

        sweeps = model_run.sndr_sweeps(executable, work, params, parameters, args.seed, ["40", "20"])
        peaks = plot_spectra(out / "spectrum.png", sweeps)
        text = "; ".join(f"{mode} MHz: {sndr:.2f} dB at {dbfs:g} dBFS" for mode, dbfs, sndr in peaks)
        rows.append(("spectrum.png", label, f"seed {args.seed}, noise on; peak SNDR {text}",
                     digest(params)))

        plot_lf(out / "lf_response.png", responses)
        rows.append(("lf_response.png", "lf_ac bench",
                     f"{shown(args.lf_run)} ({run_conditions(args.lf_run)})", digest(lf_path)))

        model = model_run.transfer_runs(executable, work, params, parameters, ["40", "20"])
        plot_transfer(out / "dc_transfer.png", model, transistors)
        rows.append(("dc_transfer.png", label, "noise off, levels -70 to +70% FS in 5% steps",
                     digest(params)))
        for mode, log in transfer_reads:
            rows.append(("dc_transfer.png", f"xfer{mode} bench",
                         f"{shown(log.parent)} ({run_conditions(log.parent)})", digest(log)))
        if not transfer_reads:
            notes.append("The DC transfer plot is from the model only: no xfer run was given.")

        if wakeup_values is None:
            wakeup_values = model_run.wakeup_run(executable, work, params, parameters)
            model_run.check_alive(wakeup_values, model_run.WAKEUP_FINAL)
            settle, final = plot_wakeup(out / "wakeup.png", wakeup_values, "model")
            rows.append(("wakeup.png", label, f"noise off; settled at {settle:.3f} us", digest(params)))
            notes.append("The wake-up plot is from the model, not from a wakeup bench run.")
        else:
            settle, final = plot_wakeup(out / "wakeup.png", wakeup_values, "transistors")
            rows.append(("wakeup.png", "wakeup bench", f"{shown(args.wakeup_run)} "
                         f"({run_conditions(args.wakeup_run)}); settled at "
                         f"{settle:.3f} us (32-cycle average alone)", digest(wakeup_path)))
    except (PlotError, model_run.ModelError, spectrum.SpectrumError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    notes.append(f"Model simulator CPU for this set: {cpu:.1f} s.")
    write_sources(out / "sources.md", rows, notes)
    for plot, source, run, _ in rows:
        print(f"# {plot}: {source}: {run}")
    print(f"# simulator CPU {cpu:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
