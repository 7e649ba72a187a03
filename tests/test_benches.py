"""Known-answer runs of the benches' own measurements on a programmed output code."""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "cases" / "synthetic_modulator.inc"
INCLUDE = ".include $ROOT/benches/modulator.inc"

# cycle index k, counted from the half period where the registers change
CYCLE = "floor(time/{period} - 0.5)"
EVERY_FOURTH = f"(({CYCLE}) - 4*floor(({CYCLE})/4) == 0)"


def run_deck(tmp_path, bench, code, drop=None, ready="0.3u", cell_step="0.2u", bit_delay="0.4n",
             x2_shift="0"):
    """Run a bench with the stand-in fixture and return its figures."""
    fixture = (FIXTURE.read_text().replace("BITDELAY", bit_delay).replace("CODE", f"({code})")
               .replace("READY", ready).replace("CELLSTEP", cell_step)
               .replace("X2SHIFT", f"({x2_shift})"))
    if drop:
        fixture = "\n".join(line for line in fixture.splitlines() if not line.startswith(drop))
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert INCLUDE in deck
    # keep the real fixture's save list, so a vector it does not save is missed here too
    saves = [line for line in (ROOT / "benches" / "modulator.inc").read_text().splitlines()
             if line.startswith(".save")]
    assert saves
    deck = deck.replace(INCLUDE, "\n".join([".param vdd=1.8", fixture, *saves]))
    path = tmp_path / f"{bench}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def period_of(bench):
    return 50e-9 if bench.endswith("20") else 25e-9


# the switch lies between the two averaging windows
@pytest.mark.parametrize("bench, switch", [("dc40", "5.2u"), ("dc20", "9.4u")])
def test_dc_error_is_zero_at_exact_levels(tmp_path, bench, switch):
    # codes 6,5,5,5 average +0.5 FS; codes 1,2,2,2 average -0.5 FS
    every_fourth = EVERY_FOURTH.format(period=period_of(bench))
    code = f"time < {switch} ? 5 + {every_fourth} : 2 - {every_fourth}"
    figures = run_deck(tmp_path, bench, code.replace("{period}", str(period_of(bench))))
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["swing_v"] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("bench", ["dc40", "dc20"])
def test_dc_error_takes_the_worse_level_whichever_it_is(tmp_path, bench):
    # constant code 5 (3/7 FS): 7.1% off at +50%, 92.9% off at -50%
    assert run_deck(tmp_path, bench, "5")["error_pct"] == pytest.approx(92.857, abs=0.01)
    # constant code 2 (-3/7 FS): the worse level is now +50%
    assert run_deck(tmp_path, bench, "2")["error_pct"] == pytest.approx(92.857, abs=0.01)
    # constant code 4 (1/7 FS)
    assert run_deck(tmp_path, bench, "4")["error_pct"] == pytest.approx(64.286, abs=0.01)


@pytest.mark.parametrize("bench", ["xfer40", "xfer20"])
def test_transfer_error_takes_the_worst_of_five(tmp_path, bench):
    # constant code 4 (1/7 FS): worst at -70% FS, 84.3%
    assert run_deck(tmp_path, bench, "4")["error_pct"] == pytest.approx(84.286, abs=0.01)
    # constant code 7 (full scale): worst at -70% FS, 170%
    assert run_deck(tmp_path, bench, "7")["error_pct"] == pytest.approx(170.0, abs=0.01)


# level boundaries between the averaging windows of each transfer bench
BOUNDARIES = {"xfer40": ["4.7u", "8.4u", "12.1u", "15.8u"],
              "xfer20": ["9.1u", "16.5u", "23.9u", "31.3u"]}
LEVELS = [-0.7, -0.35, 0.0, 0.35, 0.7]


def level_code(bench, codes):
    """A code expression that holds codes[k] through the k-th level's window."""
    expression = str(codes[-1])
    for boundary, code in reversed(list(zip(BOUNDARIES[bench], codes))):
        expression = f"(time < {boundary} ? {code} : {expression})"
    return expression


@pytest.mark.parametrize("bench", ["xfer40", "xfer20"])
@pytest.mark.parametrize("worst", range(5))
def test_transfer_error_finds_the_worst_level_wherever_it_is(tmp_path, bench, worst):
    # the nearest codes leave at most 14.3% FS of error; the worst level is pushed two codes off
    codes = [1, 2, 4, 5, 6]
    codes[worst] += 2 if LEVELS[worst] <= 0 else -2
    expected = max(abs((2 * code - 7) / 7 - level) for code, level in zip(codes, LEVELS))
    figures = run_deck(tmp_path, bench, level_code(bench, codes))
    assert figures["error_pct"] == pytest.approx(100 * expected, abs=0.01)


ALTERNATING = f"3 + ({CYCLE.format(period=25e-9)} - 2*floor({CYCLE.format(period=25e-9)}/2))"


def test_wakeup_reads_the_end_of_the_last_window_off_final(tmp_path):
    # code 0 until 0.9875 us, then 3 and 4 alternately: the first clean window ends at sample 71
    code = f"time < 0.9875u ? 0 : {ALTERNATING}"
    figures = run_deck(tmp_path, "wakeup", code)
    assert figures["settle_us"] == pytest.approx((71 - 4) * 0.025, abs=1e-6)
    assert figures["ready_us"] == pytest.approx(0.2, abs=1e-3)


def test_wakeup_waits_for_the_dac_current(tmp_path):
    # the cells are 2% off until 1.5125 us: sample 60 is the last outside 1%, so the first
    # window that starts with the current settled ends at sample 92
    code = f"time < 0.9875u ? 0 : {ALTERNATING}"
    figures = run_deck(tmp_path, "wakeup", code, cell_step="1.5125u")
    assert figures["settle_us"] == pytest.approx((92 - 4) * 0.025, abs=1e-6)


@pytest.mark.parametrize("code", ["3", "4", "0"])
def test_wakeup_fails_a_stuck_modulator(tmp_path, code):
    # a constant code settles at once, but it is not a live modulator at zero input
    assert "settle_us" not in run_deck(tmp_path, "wakeup", code)


def test_wakeup_fails_an_offset_modulator(tmp_path):
    # 3 and 4 alternate, but every eighth code is 5: the average sits 7.1% of FS off zero
    eighth = f"(({CYCLE.format(period=25e-9)}) - 8*floor(({CYCLE.format(period=25e-9)})/8) == 0)"
    code = f"{eighth} ? 5 : {ALTERNATING}"
    assert "settle_us" not in run_deck(tmp_path, "wakeup", code)


def test_wakeup_needs_ready(tmp_path):
    code = f"time < 0.9875u ? 0 : {ALTERNATING}"
    figures = run_deck(tmp_path, "wakeup", code, ready="9u")
    assert "settle_us" not in figures
    assert "ready_us" not in figures


# the stand-in's x1 on the falling edges that bound the final record, and R_in C1 / T from its
# trim search
X1_FINAL_CHANGE = 0.6 * (math.sin(2 * math.pi * 1e6 * 5.2875e-6) - math.sin(2 * math.pi * 1e6 * 2.0875e-6))
RC_OVER_PERIOD = 40e-9 / 25e-9


def wakeup_with_two_odd_codes(record_low, record_high):
    """Code 0 until 0.9875 us, then 3 and 4 alternately, but record record_low reads 3 in place of
    4 and record record_high 4 in place of 3."""
    cycle = CYCLE.format(period=25e-9)
    return (f"time < 0.9875u ? 0 : (({cycle}) == {record_low - 1} ? 3 : "
            f"(({cycle}) == {record_high - 1} ? 4 : {ALTERNATING}))")


def test_wakeup_corrects_the_final_value_for_x1(tmp_path):
    # one 4 short in the final record: -2/7 over 128 records, plus x1's change over C1's charge
    figures = run_deck(tmp_path, "wakeup", wakeup_with_two_odd_codes(150, 61))
    expected = -2 / 7 / 128 + RC_OVER_PERIOD * X1_FINAL_CHANGE / (128 * 0.8)
    assert figures["x1_final_change_v"] == pytest.approx(X1_FINAL_CHANGE, abs=1e-4)
    assert figures["final_value"] == pytest.approx(expected, abs=2e-6)
    # against the corrected final (+0.20% FS), the windows that hold record 150 read 1.09% off
    # and those that hold record 61 0.69%: the last bad window ends at record 181. Without the
    # correction, or with its sign swapped, the windows of record 61 fail instead (ending at 92).
    assert figures["settle_us"] == pytest.approx((181 + 1 - 4) * 0.025, abs=1e-6)


def test_wakeup_needs_the_trim_rc(tmp_path):
    figures = run_deck(tmp_path, "wakeup", wakeup_with_two_odd_codes(150, 61), drop="set trim_rc")
    assert "final_value" not in figures
    assert "settle_us" not in figures


@pytest.mark.parametrize("shift", [0.05, -0.05])
def test_wakeup_idle_margin_takes_the_worse_sign(tmp_path, shift):
    # x2 is 0.2 V peak around the shift, and the final record's rising edges include both peaks
    figures = run_deck(tmp_path, "wakeup", f"time < 0.9875u ? 0 : {ALTERNATING}", x2_shift=str(shift))
    assert figures["x2_edge_max_v"] == pytest.approx(0.2 + shift, abs=2e-4)
    assert figures["x2_edge_min_v"] == pytest.approx(-0.2 + shift, abs=2e-4)
    assert figures["idle_margin_mv"] == pytest.approx(-50.0, abs=0.2)


def test_power_reads_each_mode_from_its_own_window(tmp_path):
    figures = run_deck(tmp_path, "power", "4")
    # 1.8 V across 1 kOhm in the 40 MHz mode and half that current in the 20 MHz mode; the
    # stand-in draws nothing in the first microsecond, so an early window reads low
    assert figures["p40_mw"] == pytest.approx(3.24, rel=1e-3)
    assert figures["p20_mw"] == pytest.approx(1.62, rel=1e-3)


@pytest.mark.parametrize("bench, figure", [("dc40", "error_pct"), ("xfer40", "error_pct"),
                                           ("wakeup", "settle_us")])
def test_a_missing_output_bit_gives_no_figure(tmp_path, bench, figure):
    figures = run_deck(tmp_path, bench, "4", drop="Bd6")
    assert figure not in figures


# the agreement records: register delay and x1 at the window edges
@pytest.mark.parametrize("bench", ["dc40", "dc20"])
@pytest.mark.parametrize("delay_ns", [0.4, 1.3])
def test_dc_register_delay_is_the_bit_lag_behind_the_falling_clock(tmp_path, bench, delay_ns):
    figures = run_deck(tmp_path, bench, "3", bit_delay=f"{delay_ns}n")
    # bit k lags by the delay plus k 0.1 ns: 0.3 ns more on average
    assert figures["register_delay_ns"] == pytest.approx(delay_ns + 0.3, abs=0.02)


@pytest.mark.parametrize("bench, times", [("dc40", (1.6875e-6, 4.8875e-6, 5.5875e-6, 8.7875e-6)),
                                          ("dc20", (2.375e-6, 8.775e-6, 10.175e-6, 16.575e-6))])
def test_dc_x1_is_read_at_the_window_edges(tmp_path, bench, times):
    import math
    figures = run_deck(tmp_path, bench, "3")
    names = ("x1_high_start", "x1_high_end", "x1_low_start", "x1_low_end")
    for name, time in zip(names, times):
        # the stand-in's x1 is 0.6 V differential at 1 MHz
        assert figures[name] == pytest.approx(0.6 * math.sin(2 * math.pi * 1e6 * time), abs=2e-3)


def test_dc_gives_no_register_delay_without_bit_edges(tmp_path):
    figures = run_deck(tmp_path, "dc40", "3", drop="Vbit")
    assert "register_delay_ns" not in figures
    assert "error_pct" in figures


def run_trim_search(tmp_path, rc):
    """benches/trim.inc's search with its replica swapped for an ideal R_in and C1 of product rc."""
    text = (ROOT / "benches" / "trim.inc").read_text()
    replica = [line for line in text.splitlines() if line.startswith(("Xtrim_resistor", "Xtrim_capacitor"))]
    assert len(replica) == 2
    for line in replica:
        text = text.replace(line, "")
    text = text.replace("alterparam trim = $&trim_code\n", "").replace("reset\n", "")
    text = text.replace(".endc", 'echo "trim_rc_seconds = $trim_rc_seconds"\n.endc')
    deck = "\n".join(["trim search on an ideal replica", ".param vdd=1.8", text,
                      "Rreplica trim_drive trim_virtual 20k", f"Creplica trim_virtual trim_top {rc / 20e3}",
                      ".end"])
    path = tmp_path / "trim.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                            timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([a-z_]+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# R C at code 6, then the code: round(20 x 27.16 ns / RC - 14) within 0..15, and R C at that code,
# (14 + code) / 20 of the product at code 6
@pytest.mark.parametrize("rc_ns, code", [(27.16, 6), (36.0, 1), (20.0, 13), (45.0, 0), (15.0, 15)])
def test_trim_search_picks_the_code_and_scales_the_product(tmp_path, rc_ns, code):
    figures = run_trim_search(tmp_path, rc_ns * 1e-9)
    assert figures["trim_rc_ns"] == pytest.approx(rc_ns, rel=1e-4)
    assert figures["trim_code"] == code
    assert figures["trim_rc_seconds"] == pytest.approx(rc_ns * 1e-9 * (14 + code) / 20, rel=1e-4)
