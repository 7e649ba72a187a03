#!/usr/bin/env python3
"""Quantizer threshold spread from the comparator bench's mismatch samples (thresholds_only=1).

Reads every sample's run.log under the given folder and prints, for each of the seven thresholds, the mean
and one sigma of its distance from its level at x2, then the worst sigma and the largest distance.
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

LINE = re.compile(r"^comparator (\d), 40 MHz mode, common mode 0 mV: threshold offset (\S+) mV")


def offsets(log_text):
    """{comparator: offset in mV} from one run's log."""
    found = {}
    for line in log_text.splitlines():
        match = LINE.match(line.strip())
        if match:
            found[int(match.group(1))] = float(match.group(2))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--expect", type=int, help="number of samples the folder must hold")
    arguments = parser.parse_args(argv)
    samples = []
    # the nominal run beside the samples is left out
    for log in sorted(arguments.folder.rglob("*_sample_*/run.log")):
        found = offsets(log.read_text(errors="replace"))
        if len(found) != 7:
            print(f"{log}: {len(found)} of 7 thresholds found", file=sys.stderr)
            return 1
        samples.append(found)
    if len(samples) < 2:
        print(f"{arguments.folder}: {len(samples)} samples, at least 2 needed", file=sys.stderr)
        return 1
    if arguments.expect is not None and len(samples) != arguments.expect:
        print(f"{arguments.folder}: {len(samples)} samples, expected {arguments.expect}", file=sys.stderr)
        return 1
    print(f"{len(samples)} samples")
    print("| threshold | level (V) | mean (mV) | one sigma (mV) | largest distance (mV) |")
    print("|---|---|---|---|---|")
    sigmas, largest = [], 0.0
    for k in range(7):
        values = [sample[k] for sample in samples]
        sigma = statistics.stdev(values)
        sigmas.append(sigma)
        far = max(abs(value) for value in values)
        largest = max(largest, far)
        print(f"| {k} | {0.2 * (k - 3):+.1f} | {statistics.mean(values):+.2f} | {sigma:.2f} | {far:.2f} |")
    print(f"threshold_sigma_max_mv = {max(sigmas):.3f}")
    print(f"threshold_distance_max_mv = {largest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
