"""Tests of the block runs' measurements in tools/model_bench.py, on known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def nominal_parameters():
    """Design values in the file's form, with unequal units and thresholds."""
    parameters = {"corner": "tt", "sample": "0", "trim_code": 6, "c1": 1.25e-12, "c2": 1.26e-12,
                  "register_delay": 0.6e-9, "ready_delay": 0.45e-6}
    for mode, scale in (("40", 1), ("20", 2)):
        parameters.update({
            f"r_in_{mode}": 20.1e3 * scale, f"r_12_{mode}": 28.6e3 * scale, f"r_z_{mode}": 14.9e3 * scale,
            f"opamp1_gain_{mode}": 600.0, f"opamp1_gbw_{mode}": 80e6 / scale,
            f"opamp2_gain_{mode}": 500.0, f"opamp2_gbw_{mode}": 160e6 / scale,
            f"opamp1_offset_{mode}": -1.5e-3, f"noise_input_{mode}": 8e-15 * scale,
            f"noise_quantizer_{mode}": 1.2e-3,
            f"dac1_units_{mode}": [(2.857e-6 + 1e-9 * k) / scale for k in range(7)],
            f"dac2_units_{mode}": [(2.707e-6 - 1e-9 * k) / scale for k in range(7)],
            f"thresholds_{mode}": [0.2 * (k - 3) + 0.001 * k for k in range(7)],
        })
    return parameters


# ---------------------------------------------------------------------------------------------
# ngspice output

def test_raw_file_known_answer():
    plot = model_bench.read_raw(CASES / "model_bench_ac.txt")
    assert np.allclose(np.real(plot["frequency"]), [1e3, 1e5])
    assert plot["v(out)"][0] == pytest.approx(2 - 1j)
    assert plot["vsource#branch"][1] == pytest.approx(3e-6 - 4e-6j)


def test_raw_file_garbled_value_fails(tmp_path):
    text = (CASES / "model_bench_ac.txt").read_text().replace("5.000000e-01,2.500000e-01", "5.0e-01,x")
    path = tmp_path / "garbled.raw"
    path.write_text(text)
    with pytest.raises(model_bench.BlockError, match="garbled"):
        model_bench.read_raw(path)


def test_raw_file_missing_point_fails(tmp_path):
    lines = (CASES / "model_bench_ac.txt").read_text().splitlines()
    path = tmp_path / "short.raw"
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(model_bench.BlockError, match="expected 2 points"):
        model_bench.read_raw(path)


def test_raw_file_absent_fails(tmp_path):
    with pytest.raises(model_bench.BlockError, match="was not written"):
        model_bench.read_raw(tmp_path / "none.raw")


def test_log_value_known_answer_and_failures():
    assert model_bench.log_value("x\ntrim_code = 7\n", "trim_code") == 7
    with pytest.raises(model_bench.BlockError, match="0 lines"):
        model_bench.log_value("trim_rc_ns = 27\n", "trim_code")
    with pytest.raises(model_bench.BlockError, match="not a number"):
        model_bench.log_value("trim_code = seven\n", "trim_code")
    with pytest.raises(model_bench.BlockError, match="2 lines"):
        model_bench.log_value("trim_code = 6\ntrim_code = 7\n", "trim_code")


# ---------------------------------------------------------------------------------------------
# measurements

def test_log_problem_refuses_a_transient_operating_point():
    failed = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting source stepping\nWarning: source stepping failed\n"
              "Note: Transient op started\nNote: Transient op finished successfully\n")
    assert "fell back to a transient" in model_bench.log_problem(failed)
    converged = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert model_bench.log_problem(converged) is None
    assert model_bench.log_problem("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert model_bench.log_problem("Error: no such vector v(x9)\n")


def test_single_pole_fit_known_answer():
    frequency = np.logspace(3, 9, 121)
    gain = 500 / (1 + 1j * frequency / 200e3)
    dc, unity = model_bench.single_pole(frequency, gain, 40e6 / 16, 40e6)
    assert dc == pytest.approx(500, rel=1e-4)
    assert unity == pytest.approx(100e6, rel=1e-3)


def test_single_pole_fit_rejects_flat_gain():
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(model_bench.BlockError, match="does not fall"):
        model_bench.single_pole(frequency, np.full(frequency.size, 500.0), 2.5e6, 40e6)


def synthetic_ac(r_in, c1, rz, c2, r12, gain1, gain2):
    """An AC plot of an ideal bench: known resistors, capacitors and single-pole op-amps."""
    frequency = np.logspace(3, 9, 121)
    omega = 2 * np.pi * frequency
    g1 = gain1 / (1 + 1j * frequency / 100e3)
    g2 = gain2 / (1 + 1j * frequency / 300e3)
    u = 1.0
    rc = 1j * omega * r_in * c1
    b = (u / 2) / rc / (g1 + 1 + 1 / rc)            # vg1p; vg1n = -b
    current_in = (u / 2 - b) / r_in
    x1p = g1 * b
    z = rz + 1 / (1j * omega * c2)
    a = x1p * z / (r12 * (g2 + 1) + z)              # vg2p; vg2n = -a
    current_12 = (x1p - a) / r12
    zero = a - current_12 * rz
    zeros = np.zeros(frequency.size, complex)
    return {
        "frequency": frequency.astype(complex),
        "v(inp)": np.full(frequency.size, u / 2, complex), "v(inn)": np.full(frequency.size, -u / 2, complex),
        "v(vg1p)": b, "v(vg1n)": -b, "v(x1p)": x1p, "v(x1n)": -x1p,
        "einp#branch": -current_in, "einn#branch": current_in,
        "vam1p#branch": zeros, "vam1n#branch": zeros, "lf1p#branch": zeros, "lf1n#branch": zeros,
        "v(vg2p)": a, "v(vg2n)": -a, "v(x2p)": g2 * a, "v(x2n)": -g2 * a,
        "vr12p#branch": current_12, "vr12n#branch": -current_12,
        "vam2p#branch": zeros, "vam2n#branch": zeros, "lf2p#branch": zeros, "lf2n#branch": zeros,
        "v(xdut.xint2.zerop)": zero, "v(xdut.xint2.zeron)": -zero,
    }


def test_small_signal_known_answer():
    plot = synthetic_ac(20e3, 1.25e-12, 14.8e3, 1.3e-12, 28.57e3, 600.0, 400.0)
    op = {"v(vg1p)": np.array([0.8015]), "v(vg1n)": np.array([0.8]),
          "v(x1p)": np.array([0.83]), "v(x1n)": np.array([0.8])}
    figures = model_bench.small_signal(plot, op, "40")
    assert figures["r_in_sides"][0] == pytest.approx(20e3, rel=1e-6)
    assert figures["r_in_sides"][1] == pytest.approx(20e3, rel=1e-6)
    assert figures["r_12_sides"][0] == pytest.approx(28.57e3, rel=1e-3)
    assert figures["c1_sides"][0] == pytest.approx(1.25e-12, rel=1e-6)
    assert figures["c2_sides"][1] == pytest.approx(1.3e-12, rel=1e-6)
    assert figures["r_z_sides"][0] == pytest.approx(14.8e3, rel=1e-3)
    # offset: x1 = A (vg1 - offset), so 0.03 = A (0.0015 - offset)
    assert figures["opamp1_gain"] == pytest.approx(600, rel=1e-3)
    assert figures["opamp2_gain"] == pytest.approx(400, rel=1e-3)
    assert figures["opamp1_gbw"] == pytest.approx(60e6, rel=1e-3)
    assert figures["opamp2_gbw"] == pytest.approx(120e6, rel=1e-3)
    # offset: x1 = A (vg1 - offset), so 0.03 = A (0.0015 - offset)
    assert figures["opamp1_offset"] == pytest.approx(0.0015 - 0.03 / figures["opamp1_gain"], rel=1e-9)


def test_small_signal_negative_gain_fails():
    plot = synthetic_ac(20e3, 1.25e-12, 14.8e3, 1.3e-12, 28.57e3, 600.0, 400.0)
    plot["v(x1p)"], plot["v(x1n)"] = plot["v(x1n)"], plot["v(x1p)"]
    op = {"v(vg1p)": np.array([0.8]), "v(vg1n)": np.array([0.8]),
          "v(x1p)": np.array([0.8]), "v(x1n)": np.array([0.8])}
    with pytest.raises(model_bench.BlockError, match="not positive"):
        model_bench.small_signal(plot, op, "40")


def synthetic_noise(r_in_sides, kelvin, dac_density, mode="40", pole_hz=None):
    """A noise run behind an ideal integrator: flat R_in thermal and DAC densities at the input.

    The output totals are the exact integrals; the per-device input totals are inflated as
    ngspice writes them, so a reader that takes them is caught."""
    band = model_bench.MODES[mode][1]

    def gain(f):
        return 1e6 / f / np.sqrt(1 + (f / pole_hz) ** 2) if pole_hz else 1e6 / f

    frequency = np.linspace(band / 10, band, 10)
    thermal = 4 * model_bench.BOLTZMANN * kelvin * sum(r_in_sides)
    total_input = thermal + dac_density
    # exact band integral of the squared gain, on a fine grid
    fine = np.linspace(band / 10, band, 200001)
    gain_power = float(np.trapezoid(gain(fine) ** 2, fine))
    noise = {"frequency": frequency, "inoise_spectrum": np.full(10, math.sqrt(total_input)),
             "onoise_spectrum": gain(frequency) * math.sqrt(total_input)}
    totals = {}
    for side, resistance in zip("pn", r_in_sides):
        share = 4 * model_bench.BOLTZMANN * kelvin * resistance
        totals[f"onoise_total_r.xdut.xint1.x{side}.x0.rbody_thermal"] = np.array([math.sqrt(share * gain_power)])
        totals[f"onoise_total_r.xdut.xint1.x{side}.x0.rbody"] = np.array([math.sqrt(share * gain_power)])
        totals[f"inoise_total_r.xdut.xint1.x{side}.x0.rbody_thermal"] = np.array([math.sqrt(1.31 * share * band)])
    totals["onoise_total.m.xdut.xdac1.xu0.xpa1.msky130_fd_pr__pfet_01v8"] = np.array(
        [math.sqrt(dac_density * gain_power)])
    return noise, totals


def test_band_noise_known_answer():
    noise, totals = synthetic_noise([20e3, 20e3], 300.15, 6e-15)
    average, groups, ratio = model_bench.band_noise(noise, totals, "40", [20e3, 20e3], 300.15)
    thermal = 4 * model_bench.BOLTZMANN * 300.15 * 40e3
    assert ratio == pytest.approx(1.0, abs=2e-3)
    assert average == pytest.approx(thermal + 6e-15, rel=1e-9)
    assert groups["R_in resistors"] == pytest.approx(thermal, rel=2e-3)
    assert groups["DAC1 and its bias"] == pytest.approx(6e-15, rel=2e-3)


def test_band_noise_with_a_pole_and_at_85_c():
    noise, totals = synthetic_noise([17.5e3, 17.6e3], 358.15, 1e-14, mode="20", pole_hz=400e3)
    _, _, ratio = model_bench.band_noise(noise, totals, "20", [17.5e3, 17.6e3], 358.15)
    # a pole inside the band bends the gain between the ten points: the power law is 0.6% off
    assert ratio == pytest.approx(1.0, abs=1e-2)


def test_band_noise_sees_twice_the_resistance_and_the_wrong_temperature():
    noise, totals = synthetic_noise([40e3, 40e3], 300.15, 6e-15)
    _, _, ratio = model_bench.band_noise(noise, totals, "40", [20e3, 20e3], 300.15)
    assert ratio == pytest.approx(2.0, rel=2e-3)
    noise, totals = synthetic_noise([20e3, 20e3], 358.15, 6e-15)
    _, _, ratio = model_bench.band_noise(noise, totals, "40", [20e3, 20e3], 300.15)
    assert ratio == pytest.approx(358.15 / 300.15, rel=2e-3)


def test_band_noise_without_resistor_terms_fails():
    noise, totals = synthetic_noise([20e3, 20e3], 300.15, 6e-15)
    totals = {name: value for name, value in totals.items() if "rbody" not in name}
    with pytest.raises(model_bench.BlockError, match="no thermal noise"):
        model_bench.band_noise(noise, totals, "40", [20e3, 20e3], 300.15)


def test_band_noise_garbled_spectrum_fails():
    noise, totals = synthetic_noise([20e3, 20e3], 300.15, 6e-15)
    noise["inoise_spectrum"][3] = 0.0
    with pytest.raises(model_bench.BlockError, match="not positive"):
        model_bench.band_noise(noise, totals, "40", [20e3, 20e3], 300.15)
    del noise["frequency"]
    with pytest.raises(model_bench.BlockError, match="no vector frequency"):
        model_bench.band_noise(noise, totals, "40", [20e3, 20e3], 300.15)


def test_power_law_integral_known_answers():
    frequency = np.linspace(125e3, 1.25e6, 10)
    assert model_bench.power_law_integral(frequency, 1 / frequency ** 2) == pytest.approx(
        1 / 125e3 - 1 / 1.25e6, rel=1e-12)
    assert model_bench.power_law_integral(frequency, 1 / frequency) == pytest.approx(math.log(10), rel=1e-12)
    assert model_bench.power_law_integral(frequency, np.full(10, 3.0)) == pytest.approx(3 * 1.125e6, rel=1e-12)
    with pytest.raises(model_bench.BlockError):
        model_bench.power_law_integral(frequency[::-1], np.full(10, 3.0))


def clocked_plot(unit_currents, threshold_offsets, vdd=1.8, mode="40"):
    """A transient of the clocked run: DAC codes, clock edges, levels and decisions."""
    period = model_bench.MODES[mode][0]
    high = period / 2 - 100e-12
    time = np.arange(0, 200e-9, 0.05e-9)
    clock = np.zeros(time.size)
    for j in range(12):
        edge = model_bench.FIRST_EDGE + j * period
        clock[(time >= edge) & (time < edge + high)] = vdd
    plot = {"time": time, "v(clk)": clock}
    code = np.minimum((time // model_bench.CODE_HOLD).astype(int), 7)
    for dac, units in (("1", unit_currents), ("2", [0.9 * value for value in unit_currents])):
        side = np.array([-sum(units) + (2 * units[c - 1] if c else 0) for c in code])
        plot[f"vam{dac}p#branch"] = side
        plot[f"vam{dac}n#branch"] = -side
    steps = [step / 1000 for step in model_bench.SEARCH_STEPS_MV]
    for k, offset in enumerate(threshold_offsets):
        trial, level, decision = 0.0, np.zeros(time.size), np.zeros(time.size)
        for j, step in enumerate(steps):
            edge = model_bench.FIRST_EDGE + j * period
            start = edge - period / 2
            chosen = time >= start
            level[chosen] = 0.2 * (k - 3) + trial
            high_decision = trial > offset
            decision[time >= edge + 1e-9] = vdd if high_decision else 0
            trial += -step if high_decision else step
        plot[f"v(c{k}p)"] = 0.8 + level / 2
        plot[f"v(c{k}n)"] = 0.8 - level / 2
        plot[f"v(q{k})"] = decision
    return plot


def test_dac_units_known_answer():
    units = [2.85e-6, 2.86e-6, 2.84e-6, 2.87e-6, 2.83e-6, 2.88e-6, 2.82e-6]
    found = model_bench.dac_units(clocked_plot(units, [0.0] * 7), "40")
    assert found["dac1"] == pytest.approx(units, rel=1e-9)
    assert found["dac2"] == pytest.approx([0.9 * value for value in units], rel=1e-9)


def test_dac_units_unsettled_fails():
    plot = clocked_plot([2.85e-6] * 7, [0.0] * 7)
    time = plot["time"]
    plot["vam1p#branch"] = plot["vam1p#branch"] + 1e-7 * (time > 57e-9) * (time < 60e-9)
    with pytest.raises(model_bench.BlockError, match="not settled"):
        model_bench.dac_units(plot, "40")


def test_thresholds_known_answer():
    offsets = [0.0051, -0.0123, 0.0007, 0.0, -0.0302, 0.0599, -0.1]
    levels, widths = model_bench.thresholds(clocked_plot([2.85e-6] * 7, offsets), "40", 1.8)
    for k, offset in enumerate(offsets):
        assert abs(levels[k] - (0.2 * (k - 3) + offset)) <= 0.0006
        assert widths[k] == pytest.approx(0.001, abs=1e-9)


def test_threshold_out_of_reach_fails():
    with pytest.raises(model_bench.BlockError, match="not bracketed"):
        model_bench.thresholds(clocked_plot([2.85e-6] * 7, [0.0] * 6 + [0.2]), "40", 1.8)


def test_threshold_undecided_fails():
    plot = clocked_plot([2.85e-6] * 7, [0.0] * 7)
    plot["v(q2)"] = np.full(plot["time"].size, 0.9)
    with pytest.raises(model_bench.BlockError, match="undecided"):
        model_bench.thresholds(plot, "40", 1.8)


def test_crossing_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert model_bench.crossing(time, values, 0.5, 0.0, True) == pytest.approx(0.5)
    assert model_bench.crossing(time, values, 0.5, 0.0, False) == pytest.approx(1.5)
    assert model_bench.crossing(time, values, 0.5, 1.6, True) == pytest.approx(2.5)
    assert model_bench.crossing(time, values, 2.0, 0.0, True) is None


# ---------------------------------------------------------------------------------------------
# parameter file

def test_parameter_file_round_trip(tmp_path):
    parameters = nominal_parameters()
    path = tmp_path / "model.params"
    model_bench.write_parameters(path, parameters, ["a note"])
    text = path.read_text()
    assert text.splitlines()[0].startswith("# okaloop model parameters, written by tools/model_bench.py")
    back = model_bench.read_parameters(path)
    assert set(back) == set(parameters)
    for key, value in parameters.items():
        if isinstance(value, list):
            assert back[key] == pytest.approx(value, rel=1e-6)
        elif isinstance(value, str):
            assert back[key] == value
        else:
            assert back[key] == pytest.approx(value, rel=1e-6)


def test_parameter_file_keys_match_the_model_table():
    keys = model_bench.parameter_order()
    assert len(keys) == len(set(keys)) == 2 + 5 + 2 * (10 + 3)
    assert "noise_quantizer_20" in keys and "thresholds_40" in keys


def test_missing_value_fails(tmp_path):
    parameters = nominal_parameters()
    del parameters["opamp2_gbw_20"]
    with pytest.raises(model_bench.BlockError, match="no value for opamp2_gbw_20"):
        model_bench.write_parameters(tmp_path / "model.params", parameters)


@pytest.mark.parametrize("key, value", [
    ("r_in_40", 40e3),            # the 20 MHz value in the 40 MHz key
    ("r_in_20", 20e3),
    ("opamp1_offset_40", 0.2),
    ("noise_input_40", -1e-15),
    ("ready_delay", 0.0),
])
def test_nonsense_value_fails(tmp_path, key, value):
    parameters = nominal_parameters()
    parameters[key] = value
    with pytest.raises(model_bench.BlockError, match="sane range"):
        model_bench.write_parameters(tmp_path / "model.params", parameters)


def test_nonsense_unit_fails_in_either_position(tmp_path):
    for position in (0, 6):
        for factor in (5, 0.2):
            parameters = nominal_parameters()
            parameters["dac1_units_40"][position] = factor * parameters["dac1_units_40"][position]
            with pytest.raises(model_bench.BlockError, match=rf"dac1_units_40\[{position}\]"):
                model_bench.write_parameters(tmp_path / "model.params", parameters)


def test_a_unit_of_twice_the_current_is_a_figure_not_a_failure(tmp_path):
    parameters = nominal_parameters()
    parameters["dac1_units_20"][3] = 2 * parameters["dac1_units_20"][3]
    model_bench.write_parameters(tmp_path / "model.params", parameters)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "model.params"
    model_bench.write_parameters(path, nominal_parameters())
    path.write_text(path.read_text().replace("c1 = ", "c1 = x"))
    with pytest.raises(model_bench.BlockError, match="not a number"):
        model_bench.read_parameters(path)


# ---------------------------------------------------------------------------------------------
# decks

def test_variants_keep_the_instance_order():
    # the logic and the registers are left out, every other instance keeps its place
    original = model_bench.subckt_lines(ROOT / "spice" / "okaloop.spice", "okaloop")
    variant = model_bench.okaloop_variant(ROOT / "spice" / "okaloop.spice")
    kept = [line.split()[0] for line in original[1:] if line.split()[0] not in ("Xlogic", "Xretime")]
    assert [line.split()[0] for line in variant[1:] if not line.startswith("Rheld_")] == kept
    assert sum(line.startswith("Rheld_") for line in variant) == 21
    original = model_bench.subckt_lines(ROOT / "spice" / "quantizer.spice", "quantizer")
    variant = model_bench.quantizer_variant(ROOT / "spice" / "quantizer.spice")
    assert [line.split()[0] for line in original[1:]] == [line.split()[0] for line in variant[1:]]


def test_variant_fails_when_a_net_is_gone(tmp_path):
    path = tmp_path / "okaloop.spice"
    path.write_text((ROOT / "spice" / "okaloop.spice").read_text().replace("iref_dac2 half", "iref_dac2 halfway"))
    text = path.read_text().replace("Xint2 x1p x1n", "Xint2 y1p y1n")
    path.write_text(text)
    with pytest.raises(model_bench.BlockError, match="Xint2 has no node x1p"):
        model_bench.okaloop_variant(path)
