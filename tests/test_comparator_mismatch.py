"""Known answers for the comparator mismatch summary."""

import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import comparator_mismatch  # noqa: E402


def write_run(folder, offsets):
    folder.mkdir(parents=True)
    lines = [f"comparator {k}, 40 MHz mode, common mode 0 mV: threshold offset {value} mV "
             f"(at the source 0 mV), rise 0 ns, fall 0 ns" for k, value in enumerate(offsets)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_sigma_of_each_threshold(tmp_path, capsys):
    samples = [[1.0, -2.0, 0.5, 0.0, 3.0, -1.0, 2.0], [-1.0, 2.0, 1.5, 0.0, -3.0, 1.0, 4.0],
               [0.0, 0.0, 1.0, 0.0, 0.0, 0.0, 3.0]]
    write_run(tmp_path / "ss_thresholds_only_1.0", [50.0] * 7)
    for index, offsets in enumerate(samples, 1):
        write_run(tmp_path / f"ss_thresholds_only_1.0_sample_{index}", offsets)
    assert comparator_mismatch.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "3 samples" in out
    worst = max(statistics.stdev(column) for column in zip(*samples))
    assert f"threshold_sigma_max_mv = {worst:.3f}" in out
    assert "threshold_distance_max_mv = 4.000" in out


def test_missing_threshold_fails(tmp_path):
    write_run(tmp_path / "a_sample_1", [0.0] * 6)
    write_run(tmp_path / "a_sample_2", [0.0] * 7)
    assert comparator_mismatch.main([str(tmp_path)]) == 1


def test_a_missing_sample_fails(tmp_path):
    write_run(tmp_path / "a_sample_1", [0.0] * 7)
    write_run(tmp_path / "a_sample_2", [1.0] * 7)
    assert comparator_mismatch.main([str(tmp_path), "--expect", "2"]) == 0
    assert comparator_mismatch.main([str(tmp_path), "--expect", "3"]) == 1
