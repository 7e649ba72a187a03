import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import dc_correction  # noqa: E402
import model_run  # noqa: E402
import spectrum  # noqa: E402
import trim_calibration  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"
SIGN_PATCH = ROOT / "tests" / "cases" / "model_dac_sign.patch"


def edited(tmp_path, name, edits):
    """The nominal file with 'key = ...' lines replaced (value None drops the line)."""
    text = NOMINAL.read_text()
    for key, value in edits.items():
        pattern = re.compile(rf"^{key} = .*$\n?", re.MULTILINE)
        assert pattern.search(text), key
        text = pattern.sub("" if value is None else f"{key} = {value}\n", text)
    path = tmp_path / name
    path.write_text(text)
    return path


# parameter file, runner side

def test_nominal_file_parses_with_every_key():
    values = model_run.parse_parameters(NOMINAL)
    assert values["trim_code"] == 6
    assert values["dac1_units_40"] == pytest.approx([2.857e-6] * 7)
    assert values["r_in_20"] == pytest.approx(2 * values["r_in_40"])
    assert values["corner"] == "nominal"


@pytest.mark.parametrize("edits, message", [
    ({"r_12_20": None}, "missing"),
    ({"c1": "1.25e-12 oops"}, "takes 1"),
    ({"c2": "1.2.5e-12"}, "not a number"),
    ({"thresholds_40": "-0.6 -0.4 -0.2 0 0.2 0.4"}, "takes 7"),
    ({"trim_code": "16"}, "trim_code"),
    ({"opamp1_gain_40": "nan"}, "not finite"),
])
def test_bad_parameter_files_fail(tmp_path, edits, message):
    path = edited(tmp_path, "bad.params", edits)
    with pytest.raises(model_run.ModelError, match=message):
        model_run.parse_parameters(path)


def test_garbled_duplicate_and_unknown_lines_fail(tmp_path):
    for extra, message in [("c1 1.25e-12", "name = value"), ("c1 = 1e-12", "twice"),
                           ("c3 = 1e-12", "unknown")]:
        path = tmp_path / "bad.params"
        path.write_text(NOMINAL.read_text() + extra + "\n")
        with pytest.raises(model_run.ModelError, match=message):
            model_run.parse_parameters(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.parse_parameters(tmp_path / "none.params")


# DC correction

def test_correction_known_answer_and_sign():
    # x1 rises 0.1 V over 128 periods: the input gave more charge than the DAC took
    value = dc_correction.corrected_average(0.49, 0.1, 0.2, 128)
    assert value == pytest.approx(0.49 + 0.1 / (128 * 0.8))
    falling = dc_correction.corrected_average(0.49, 0.2, 0.1, 128)
    assert falling == pytest.approx(0.49 - 0.1 / (128 * 0.8))


def test_correction_scales_with_rc_over_period():
    base = dc_correction.corrected_average(0.0, 0.0, 0.1, 128, rc_over_period=1.0)
    doubled = dc_correction.corrected_average(0.0, 0.0, 0.1, 128, rc_over_period=2.0)
    assert doubled == pytest.approx(2 * base)


def test_window_average_takes_x1_at_both_ends():
    values = [0.0] * 10 + [0.5] * 128 + [0.0] * 10
    x1 = [0.0] * 10 + [0.3] + [0.0] * 127 + [0.5] + [0.0] * 10
    average, corrected = dc_correction.window_average(values, x1, 10, 137)
    assert average == pytest.approx(0.5)
    assert corrected == pytest.approx(0.5 + 0.2 / (128 * 0.8))


@pytest.mark.parametrize("arguments", [
    (float("nan"), 0.0, 0.1, 128), (0.5, 0.0, 0.1, 0), (0.5, 0.0, 0.1, 12.5), (0.5, 0.0, "x", 128),
])
def test_correction_rejects_garbled_input(arguments):
    with pytest.raises(dc_correction.CorrectionError):
        dc_correction.corrected_average(*arguments)


def test_window_that_does_not_fit_fails():
    with pytest.raises(dc_correction.CorrectionError):
        dc_correction.window_average([0.0] * 100, [0.0] * 100, 10, 99)


# worst picks in both orders

def test_dc_error_is_the_worse_window_in_either_order():
    readings = [(0.49, 0.5), (-0.52, -0.5)]
    assert model_run.dc_error_pct(readings) == pytest.approx(2.0)
    assert model_run.dc_error_pct(readings[::-1]) == pytest.approx(2.0)
    with pytest.raises(model_run.ModelError):
        model_run.dc_error_pct([])


def test_wander_finds_a_deviation_at_either_end():
    steady = np.tile([-1 / 7, 1 / 7], 512)
    early = steady.copy()
    early[:32] += 2 / 7
    late = steady.copy()
    late[-600:-568] += 2 / 7
    assert model_run.wander_pct(steady) == pytest.approx(0.0, abs=1e-9)
    assert model_run.wander_pct(early) == pytest.approx(100 * 2 / 7, rel=0.05)
    assert model_run.wander_pct(late) == pytest.approx(100 * 2 / 7, rel=0.05)


def test_trim_pick_in_both_orders_and_direct_codes():
    readings = {3: 0.9, 4: 0.8, 5: 0.72, 6: 0.6}
    assert trim_calibration.pick_code(readings, 0.75) == 5
    assert trim_calibration.pick_code(dict(reversed(list(readings.items()))), 0.75) == 5
    assert trim_calibration.pick_code({1: 0.5, 2: 0.7}, 0.6) == 1
    assert trim_calibration.direct_code(1.0) == 6
    assert trim_calibration.direct_code(0.735) == 13
    assert trim_calibration.direct_code(1.31) == 1
    with pytest.raises(model_run.ModelError):
        trim_calibration.pick_code({}, 0.5)


def test_fine_amplitudes_step_a_quarter_db_and_stop_at_full_scale():
    assert model_run.fine_amplitudes(-1.0) == pytest.approx([-1.5, -1.25, -1.0, -0.75, -0.5])
    assert model_run.fine_amplitudes(0.0) == pytest.approx([-0.5, -0.25, 0.0])
    assert model_run.fine_amplitudes(-0.5) == pytest.approx([-1.0, -0.75, -0.5, -0.25, 0.0])


def test_wakeup_checks_refuse_a_dead_or_stuck_final_record():
    three, four = -1 / 7, 1 / 7
    live = [-1.0] * 84 + [three, four] * 64
    model_run.check_alive(live, 84)
    with pytest.raises(model_run.ModelError, match="not near zero"):
        model_run.check_alive([-1.0] * 212, 84)
    # mean zero without code 4 (3 3 3 5), and without code 3 (2 5)
    with pytest.raises(model_run.ModelError, match="code 4"):
        model_run.check_alive([-1.0] * 84 + [three, three, three, 3 / 7] * 32, 84)
    with pytest.raises(model_run.ModelError, match="code 3"):
        model_run.check_alive([-1.0] * 84 + [-3 / 7, 3 / 7] * 64, 84)
    with pytest.raises(model_run.ModelError, match="no final record"):
        model_run.check_alive(live, 212)


def test_garbled_record_fails(tmp_path):
    record = tmp_path / "run.record"
    record.write_text("# cycle ones x1\n0 3 0.0\n1 4\n")
    with pytest.raises(model_run.ModelError, match="garbled"):
        model_run.read_record(record, 2)
    record.write_text("0 3 0.0\n")
    with pytest.raises(model_run.ModelError, match="expected 2"):
        model_run.read_record(record, 2)
    record.write_text("0 9 0.0\n")
    with pytest.raises(model_run.ModelError, match="outside"):
        model_run.read_record(record, 1)


# the model in Icarus

@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed for the model's tests")
    return model_run.compile_model(tmp_path_factory.mktemp("model"))


def dc_averages(executable, work, params):
    run = model_run.Run("dc", "40", 353, 6, params, points=model_run.dc_points("40"))
    model_run.simulate(executable, work, run)
    values = model_run.fraction(run.codes)
    parameters = model_run.parse_parameters(params)
    ratio = model_run.rc_over_period(parameters, "40")
    return [dc_correction.window_average(values, run.x1, first, last, ratio)[1]
            for first, last in model_run.DC_TIMING["40"]["windows"].values()]


def test_model_rejects_a_missing_key_and_a_garbled_line(executable, tmp_path):
    for name, edits in [("missing.params", {"r_z_40": None}), ("garbled.params", {"c2": "1.2x"})]:
        params = edited(tmp_path, name, edits)
        run = model_run.Run(name, "40", 10, 6, params)
        with pytest.raises(model_run.ModelError, match="failed"):
            model_run.simulate(executable, tmp_path, run)


def test_ideal_model_balances_plus_and_minus_half_scale(executable, tmp_path):
    # op-amps with 1e7 of gain: what is left is the correction's register-delay residue
    params = edited(tmp_path, "ideal.params", {f"opamp{n}_gain_{mode}": "1e7"
                                              for n in (1, 2) for mode in ("40", "20")})
    high, low = dc_averages(executable, tmp_path, params)
    assert high == pytest.approx(0.5, abs=2e-4)
    assert low == pytest.approx(-0.5, abs=2e-4)


def test_halved_dac1_unit_raises_the_average(executable, tmp_path):
    # one unit of seven at half current: full scale drops to 6.5 / 7, the average rises to 0.5 x 7 / 6.5
    units = " ".join(["2.857e-6"] * 3 + ["1.4285e-6"] + ["2.857e-6"] * 3)
    params = edited(tmp_path, "halved.params", {"dac1_units_40": units})
    high, low = dc_averages(executable, tmp_path, params)
    assert high == pytest.approx(0.5 * 7 / 6.5, abs=3e-3)
    assert low == pytest.approx(-0.5 * 7 / 6.5, abs=3e-3)


def test_swapped_dac_sign_breaks_the_loop(tmp_path):
    copy = tmp_path / "tree"
    for source in model_run.SOURCES:
        (copy / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, copy / source)
    subprocess.run(["patch", "-p1", "-s", "-i", str(SIGN_PATCH)], cwd=copy, check=True)
    executable = tmp_path / "patched.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(executable)]
                   + [str(copy / source) for source in model_run.SOURCES], check=True)
    high, low = dc_averages(executable, tmp_path, NOMINAL)
    assert abs(high - 0.5) > 0.2 or abs(low + 0.5) > 0.2


def test_input_noise_density_sets_the_sndr(executable, tmp_path):
    # -6 dBFS sine, 0.0804 V^2; 6.4e-12 V^2/Hz over 1.25 MHz is 8.0e-6 V^2, so 40 dB
    params = edited(tmp_path, "noisy.params", {"noise_input_40": "6.4e-12"})
    amplitude = 0.8 * 10 ** (-6 / 20)
    run = model_run.Run("noisy", "40", model_run.SETTLE + spectrum.SAMPLES, 6, params, seed=11,
                        amplitude=amplitude)
    model_run.simulate(executable, tmp_path, run)
    figure = spectrum.sndr_db(model_run.fraction(run.codes), 40e6, 1.25e6)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (6.4e-12 * 1.25e6))
    assert figure == pytest.approx(expected, abs=1.0)


def test_model_wakeup_fails_a_stuck_start(executable, tmp_path):
    # ready held off past the record: d stays at zero, which must not pass as a settled start
    params = edited(tmp_path, "stuck.params", {"ready_delay": "20e-6"})
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "model_run.py"), "--params",
                             str(params), "--wakeup", "--work", str(tmp_path / "work")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no live start" in result.stderr
    assert "settle_us" not in result.stdout
