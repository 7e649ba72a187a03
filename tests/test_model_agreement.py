"""The DC benches' model agreement: reading the transistor run and comparing corrected averages."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_agreement  # noqa: E402

LOG = """trim_rc_ns = 27.16
trim_code = 6
swing_v = 0.77
x1_high_start = 0.10
x1_high_end = 0.30
x1_low_start = -0.20
x1_low_end = -0.60
register_delay_ns = 0.45
error_pct = 0.4
"""


def write_run(tmp_path, log=LOG, codes=None, count=360):
    (tmp_path / "run.log").write_text(log)
    if codes is None:
        codes = [5 if k < 200 else 2 for k in range(count)]
    lines = [f" {k * 25e-9:.6e}  {(2 * code - 7) / 7:.10e}" for k, code in enumerate(codes)]
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_transistor_averages_are_corrected_by_the_change_of_x1(tmp_path):
    write_run(tmp_path)
    figures = model_agreement.read_figures(tmp_path / "run.log", model_agreement.RUN_FIGURES)
    values = model_agreement.read_codes(tmp_path / "codes.txt")
    readings = model_agreement.transistor_readings(figures, values, "40")
    # R_in C1 = 27.16 ns at code 6 over a 25 ns period; 128 cycles; FS 0.8 V
    ratio = 27.16 / 25
    assert readings["high"] == pytest.approx(3 / 7 + ratio * 0.2 / (128 * 0.8), abs=1e-9)
    assert readings["low"] == pytest.approx(-3 / 7 + ratio * -0.4 / (128 * 0.8), abs=1e-9)


def test_the_trim_code_scales_the_rc(tmp_path):
    write_run(tmp_path, LOG.replace("trim_code = 6", "trim_code = 11"))
    figures = model_agreement.read_figures(tmp_path / "run.log", model_agreement.RUN_FIGURES)
    values = model_agreement.read_codes(tmp_path / "codes.txt")
    readings = model_agreement.transistor_readings(figures, values, "40")
    ratio = 27.16 / 25 * 25 / 20
    assert readings["high"] == pytest.approx(3 / 7 + ratio * 0.2 / (128 * 0.8), abs=1e-9)


def test_the_20_mhz_mode_takes_its_own_r_in(tmp_path):
    # 50 ns period, R_in twice the replica's: R_in C1 / T as in the 40 MHz mode
    codes = [5 if k < 190 else 2 for k in range(340)]
    (tmp_path / "run.log").write_text(LOG)
    lines = [f" {k * 50e-9:.6e}  {(2 * code - 7) / 7:.10e}" for k, code in enumerate(codes)]
    (tmp_path / "codes.txt").write_text("\n".join(lines) + "\n")
    figures = model_agreement.read_figures(tmp_path / "run.log", model_agreement.RUN_FIGURES)
    values = model_agreement.read_codes(tmp_path / "codes.txt")
    readings = model_agreement.transistor_readings(figures, values, "20", r_in_ratio=2.0)
    ratio = 2 * 27.16 / 50
    assert readings["high"] == pytest.approx(3 / 7 + ratio * 0.2 / (128 * 0.8), abs=1e-9)
    assert readings["low"] == pytest.approx(-3 / 7 + ratio * -0.4 / (128 * 0.8), abs=1e-9)
    # the replica's R_in alone gives half the correction
    half = model_agreement.transistor_readings(figures, values, "20")
    assert readings["high"] - 3 / 7 == pytest.approx(2 * (half["high"] - 3 / 7), rel=1e-9)
    with pytest.raises(model_agreement.AgreementError, match="ratio"):
        model_agreement.transistor_readings(figures, values, "20", r_in_ratio=-2.0)


@pytest.mark.parametrize("first, second", [(0.003, 0.011), (0.011, 0.003)])
def test_the_worst_window_is_taken_whichever_it_is(first, second):
    transistors = {"high": 0.5 + first, "low": -0.5 - second}
    model = {"high": 0.5, "low": -0.5}
    assert model_agreement.worst_difference_pct(transistors, model) == pytest.approx(
        100 * max(first, second))


def test_windows_must_match():
    with pytest.raises(model_agreement.AgreementError):
        model_agreement.worst_difference_pct({"high": 0.5}, {"high": 0.5, "low": -0.5})


def test_a_missing_figure_fails(tmp_path):
    write_run(tmp_path, LOG.replace("register_delay_ns = 0.45\n", ""))
    with pytest.raises(model_agreement.AgreementError, match="register_delay_ns"):
        model_agreement.read_figures(tmp_path / "run.log", model_agreement.RUN_FIGURES)


def test_a_garbled_figure_fails(tmp_path):
    write_run(tmp_path, LOG.replace("x1_high_end = 0.30", "x1_high_end = 0.3O"))
    with pytest.raises(model_agreement.AgreementError):
        model_agreement.read_figures(tmp_path / "run.log", model_agreement.RUN_FIGURES)


def test_a_garbled_or_short_code_record_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "codes.txt").write_text(" 0.0 0.4285714286\n 2.5e-08 0.5\n")
    with pytest.raises(model_agreement.AgreementError, match="not a code value"):
        model_agreement.read_codes(tmp_path / "codes.txt")
    write_run(tmp_path, count=300)
    figures = model_agreement.read_figures(tmp_path / "run.log", model_agreement.RUN_FIGURES)
    values = model_agreement.read_codes(tmp_path / "codes.txt")
    with pytest.raises(model_agreement.AgreementError, match="window low"):
        model_agreement.transistor_readings(figures, values, "40")
    with pytest.raises(model_agreement.AgreementError):
        model_agreement.read_codes(tmp_path / "missing.txt")


def test_a_mismatch_sample_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model_agreement.main(["40"]) == 0
    assert "model_diff_pct" not in capsys.readouterr().out


def test_a_nominal_run_without_records_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert model_agreement.main(["40"]) == 1


def test_the_header_comes_from_the_run_deck(tmp_path):
    deck = "* run at tt\n.param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n.param vdd=1.8\n.include cells.spice\nV1 a 0 1\n"
    (tmp_path / "run.sp").write_text(deck)
    header = model_agreement.run_header(tmp_path, tmp_path)
    assert header.read_text() == ".param MC_MM_SWITCH=0\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


def test_a_run_deck_without_a_header_fails(tmp_path):
    (tmp_path / "run.sp").write_text("title\nV1 a 0 1\n.include cells.spice\n")
    with pytest.raises(model_agreement.AgreementError):
        model_agreement.run_header(tmp_path, tmp_path)
    with pytest.raises(model_agreement.AgreementError):
        model_agreement.run_header(tmp_path / "missing", tmp_path)
