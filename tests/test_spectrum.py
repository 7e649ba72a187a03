import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import spectrum  # noqa: E402

FS = 40e6
BAND = 1.25e6
N = spectrum.SAMPLES


def tone(bin_index, amplitude, phase=0.0):
    n = np.arange(N)
    return amplitude * np.sin(2 * np.pi * bin_index * n / N + phase)


def test_two_tones_give_their_power_ratio():
    record = tone(83, 1.0) + tone(171, 0.01, 0.3)
    assert spectrum.sndr_db(record, FS, BAND) == pytest.approx(40.0, abs=0.05)


def test_halved_amplitude_moves_six_db():
    record = tone(83, 0.5) + tone(171, 0.01, 0.3)
    assert spectrum.sndr_db(record, FS, BAND) == pytest.approx(33.98, abs=0.05)


def test_tone_above_the_band_is_not_counted():
    record = tone(83, 1.0) + tone(171, 0.01) + tone(900, 0.5)
    assert spectrum.sndr_db(record, FS, BAND) == pytest.approx(40.0, abs=0.05)


def test_larger_in_band_tone_is_the_signal_whichever_comes_first():
    low_big = tone(40, 1.0) + tone(200, 0.1)
    high_big = tone(40, 0.1) + tone(200, 1.0)
    assert spectrum.sndr_db(low_big, FS, BAND) == pytest.approx(20.0, abs=0.05)
    assert spectrum.sndr_db(high_big, FS, BAND) == pytest.approx(20.0, abs=0.05)


def test_white_noise_floor_matches_its_variance():
    rng = np.random.default_rng(7)
    noise = rng.normal(0.0, 1e-3, N)
    record = tone(83, 1.0) + noise
    # in-band share of white noise is band/(fs/2); Hann scales tone and noise alike
    expected = 10 * math.log10(0.5 / (1e-6 * BAND / (FS / 2)))
    assert spectrum.sndr_db(record, FS, BAND) == pytest.approx(expected, abs=0.5)


def white_noise_sndr(amplitude, sigma):
    """Known answer: tone power over the in-band bins' share of white noise, Hann window."""
    band_end = int(BAND / FS * N)
    bins = band_end + 1 - spectrum.DC_BINS - (2 * spectrum.SIGNAL_HALF_WIDTH + 1)
    return 10 * math.log10((amplitude ** 2 / 4 * N) / (sigma ** 2 * bins))


def test_averaged_spectra_of_four_seeds_give_the_known_ratio():
    records = [tone(83, 0.5) + np.random.default_rng(seed).normal(0.0, 0.01, N) for seed in range(4)]
    expected = white_noise_sndr(0.5, 0.01)
    assert spectrum.averaged_sndr_db(records, FS, BAND) == pytest.approx(expected, abs=0.3)
    # twice the noise power reads 3 dB lower
    louder = [tone(83, 0.5) + np.random.default_rng(seed).normal(0.0, 0.01 * math.sqrt(2), N)
              for seed in range(4)]
    assert spectrum.averaged_sndr_db(louder, FS, BAND) == pytest.approx(expected - 3.01, abs=0.3)


def test_averaging_is_of_power_not_of_decibels():
    # one quiet and one noisy record: the mean spectrum is ruled by the noisy one, in either order;
    # a mean of the two figures in dB would read about 5 dB higher
    quiet = tone(83, 0.5) + np.random.default_rng(1).normal(0.0, 0.001, N)
    noisy = tone(83, 0.5) + np.random.default_rng(2).normal(0.0, 0.01, N)
    expected = white_noise_sndr(0.5, 0.01 * math.sqrt(0.5 * (1 + 0.01)))
    for records in ([quiet, noisy], [noisy, quiet]):
        assert spectrum.averaged_sndr_db(records, FS, BAND) == pytest.approx(expected, abs=0.6)


def test_averaging_nothing_or_a_short_or_garbled_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.averaged_sndr_db([], FS, BAND)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.averaged_sndr_db([tone(83, 0.5), tone(83, 0.5)[:100]], FS, BAND)
    garbled = tone(83, 0.5)
    garbled[10] = float("nan")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.averaged_sndr_db([tone(83, 0.5) + 0.001, garbled], FS, BAND)


def test_peak_picks_the_largest_in_either_order():
    assert spectrum.peak([55.0, 61.5, 58.0]) == (61.5, 1)
    assert spectrum.peak([58.0, 61.5, 55.0]) == (61.5, 1)
    assert spectrum.peak([61.5, 55.0]) == (61.5, 0)
    assert spectrum.peak([55.0, 61.5]) == (61.5, 1)


def test_short_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(np.zeros(N - 1), FS, BAND)


def test_peak_of_nothing_or_nan_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peak([])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peak([50.0, float("nan")])


def run_cli(*args):
    return subprocess.run(
        [sys.executable, str(ROOT / "tools" / "spectrum.py"), *args],
        capture_output=True, text=True)


def test_cli_prints_the_peak_of_several_records(tmp_path):
    quiet = tmp_path / "quiet.txt"
    loud = tmp_path / "loud.txt"
    np.savetxt(quiet, tone(83, 0.1) + tone(171, 0.01))
    np.savetxt(loud, tone(83, 1.0) + tone(171, 0.01))
    result = run_cli(str(quiet), str(loud), "--fs", "40e6", "--band", "1.25e6")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().splitlines()[-1] == "sndr_db = 40.000"


def test_cli_fails_on_a_missing_file(tmp_path):
    result = run_cli(str(tmp_path / "absent.txt"), "--fs", "40e6", "--band", "1.25e6")
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_cli_fails_on_a_garbled_line(tmp_path):
    record = tmp_path / "garbled.txt"
    lines = [f"{value:.6f}" for value in tone(83, 1.0)]
    lines[100] = "3.2.1"
    record.write_text("\n".join(lines) + "\n")
    result = run_cli(str(record), "--fs", "40e6", "--band", "1.25e6")
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout
