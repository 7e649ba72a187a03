import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_plots  # noqa: E402
import model_run  # noqa: E402


def lf_file(tmp_path, rows=4, frequency_columns=None):
    """wrdata layout: eight (frequency, value) pairs, trace k holding 10 k + row."""
    lines = []
    for row in range(rows):
        frequency = 312.5e3 * 2 ** row
        fields = []
        for trace in range(8):
            x = frequency if frequency_columns is None else frequency_columns(row, trace, frequency)
            fields += [x, 10 * trace + row + (0.5 if trace % 2 else 0.0)]
        lines.append(" ".join(f"{value:.10e}" for value in fields))
    path = tmp_path / "lf_responses.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# lf_ac responses

def test_lf_known_answer(tmp_path):
    responses = datasheet_plots.read_lf_responses(lf_file(tmp_path))
    rows = np.arange(4)
    assert responses["frequency20"] == pytest.approx(312.5e3 * 2.0 ** rows)
    assert responses["frequency40"] == pytest.approx(625e3 * 2.0 ** rows)
    assert responses["input20_db"] == pytest.approx(rows + 0.0)
    assert responses["input20_deg"] == pytest.approx(np.degrees(10 + rows + 0.5))
    assert responses["input40_db"] == pytest.approx(20 + rows + 0.0)
    assert responses["input40_deg"] == pytest.approx(np.degrees(30 + rows + 0.5))
    assert responses["dac20_db"] == pytest.approx(40 + rows + 0.0)
    assert responses["dac20_deg"] == pytest.approx(np.degrees(50 + rows + 0.5))
    assert responses["dac40_db"] == pytest.approx(60 + rows + 0.0)
    assert responses["dac40_deg"] == pytest.approx(np.degrees(70 + rows + 0.5))


def test_lf_frequency_columns_that_differ_fail(tmp_path):
    path = lf_file(tmp_path, frequency_columns=lambda row, trace, f: 2 * f if trace == 2 else f)
    with pytest.raises(datasheet_plots.PlotError, match="frequency columns"):
        datasheet_plots.read_lf_responses(path)


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    ("1 2 3\n", "columns"),
    (" ".join(["1e6"] * 15) + " x\n", "not a number"),
    (" ".join(["1e6"] * 15) + " nan\n", "not finite"),
])
def test_garbled_lf_file_fails(tmp_path, text, message):
    path = tmp_path / "lf_responses.txt"
    path.write_text(text)
    with pytest.raises(datasheet_plots.PlotError, match=message):
        datasheet_plots.read_lf_responses(path)


def test_falling_lf_frequencies_fail(tmp_path):
    path = lf_file(tmp_path, rows=1)
    row = path.read_text()
    path.write_text(row.replace("3.1250000000e+05", "6.2500000000e+05") + row)
    with pytest.raises(datasheet_plots.PlotError, match="rise"):
        datasheet_plots.read_lf_responses(path)


def test_missing_run_files_fail(tmp_path):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_lf_responses(tmp_path / "none.txt")
    with pytest.raises(datasheet_plots.PlotError, match="no lf_responses.txt"):
        datasheet_plots.run_file(tmp_path, "lf_responses.txt")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_transfer_averages(tmp_path / "run.log")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.read_wakeup_codes(tmp_path / "wakeup_codes.txt")


# xfer run.log

LOG = """Circuit: * run at tt, 1.8 v, 27 c
averages at -70, -35, 0, +35, +70% FS: -0.695312 -0.351562 0.00390625 0.347656 0.703125
error_pct = 0.46875
"""


def test_transfer_log_known_answer(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    points = datasheet_plots.read_transfer_averages(path)
    assert [level for level, _ in points] == [-70, -35, 0, 35, 70]
    assert [average for _, average in points] == pytest.approx(
        [-0.695312, -0.351562, 0.00390625, 0.347656, 0.703125])


@pytest.mark.parametrize("text, message", [
    ("error_pct = 0.4\n", "0 lines"),
    (LOG + LOG, "2 lines"),
    (LOG.replace("0.347656 ", ""), "five"),
    (LOG.replace("0.347656", "0.34x"), "garbled"),
    (LOG.replace("0.703125", "7.03125"), "within full scale"),
])
def test_garbled_transfer_log_fails(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(datasheet_plots.PlotError, match=message):
        datasheet_plots.read_transfer_averages(path)


# wakeup codes

def wakeup_file(tmp_path, values, period=25e-9):
    path = tmp_path / "wakeup_codes.txt"
    path.write_text("".join(f" {k * period:.10e}  {value:.10e} \n" for k, value in enumerate(values)))
    return path


def test_wakeup_codes_known_answer_and_settle(tmp_path):
    # held at code 0 until record 50, then the 3 3 4 4 idle pattern
    codes = [0] * 50 + [3, 3, 4, 4] * 41
    values = [(2 * code - 7) / 7 for code in codes]
    read = datasheet_plots.read_wakeup_codes(wakeup_file(tmp_path, values))
    assert len(read) == model_run.WAKEUP_FINAL + 128
    assert read[:50] == pytest.approx([-1.0] * 50)
    periods, final = model_run.settle_periods(read, model_run.WAKEUP_RELEASE, model_run.WAKEUP_FINAL)
    assert final == pytest.approx(0.0, abs=1e-12)
    # the last window holding a code 0 ends at record 49 + 31, 77 periods after release at 4
    assert periods == 49 + 31 + 1 - model_run.WAKEUP_RELEASE


def test_wakeup_window_averages_known_answer():
    values = np.r_[np.full(10, -1.0), np.full(64, 1.0)]
    periods, averages = model_run.window_averages(values, 2, window=4)
    assert periods[0] == 4
    assert averages[0] == pytest.approx(-1.0)
    assert averages[6] == pytest.approx(0.0)
    assert averages[5] == pytest.approx(-0.5)
    assert averages[-1] == pytest.approx(1.0)


def test_wakeup_settle_picks_the_last_excursion_in_either_order():
    quiet = np.zeros(300)
    early, late = quiet.copy(), quiet.copy()
    early[20] = 1.0
    late[60] = 1.0
    assert model_run.settle_periods(early, 4, 200)[0] == 20 + 32 - 4
    assert model_run.settle_periods(late, 4, 200)[0] == 60 + 32 - 4
    for pair in ([-1.0, 1.0], [1.0, -1.0]):
        both = quiet.copy()
        both[[20, 60]] = pair
        assert model_run.settle_periods(both, 4, 200)[0] == 60 + 32 - 4
    assert model_run.settle_periods(quiet, 4, 200)[0] == 1


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:40], "too few"),
    (lambda lines: lines[:10] + [" 2.5e-7 0.3 \n"] + lines[11:], "code level"),
    (lambda lines: lines[:10] + [" 3.0e-7 -1 \n"] + lines[11:], "one a period"),
    (lambda lines: lines[:10] + [" 2.5e-7 \n"] + lines[11:], "columns"),
])
def test_garbled_wakeup_codes_fail(tmp_path, change, message):
    path = wakeup_file(tmp_path, [-1.0] * 213)
    path.write_text("".join(change(path.read_text().splitlines(keepends=True))))
    with pytest.raises(datasheet_plots.PlotError, match=message):
        datasheet_plots.read_wakeup_codes(path)
