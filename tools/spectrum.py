#!/usr/bin/env python3
"""In-band SNDR of a modulator output record: 8192 samples, Hann window."""

import argparse
import math
import sys

import numpy as np

SAMPLES = 8192

# Hann main lobe is four bins wide; two more on each side hold the rest of a tone
SIGNAL_HALF_WIDTH = 3
DC_BINS = 3


class SpectrumError(ValueError):
    pass


def read_record(path):
    """Read one sample a line (a code or a level); '#' starts a comment."""
    values = []
    try:
        with open(path, encoding="ascii") as handle:
            for number, line in enumerate(handle, 1):
                text = line.split("#", 1)[0].strip()
                if not text:
                    continue
                try:
                    value = float(text.split()[-1])
                except ValueError:
                    raise SpectrumError(f"{path}:{number}: not a number: {text!r}") from None
                if not math.isfinite(value):
                    raise SpectrumError(f"{path}:{number}: not finite: {text!r}")
                values.append(value)
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}") from None
    return np.asarray(values)


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < SAMPLES:
        raise SpectrumError(f"need {SAMPLES} samples, got {samples.size}")
    record = samples[-SAMPLES:]
    window = np.hanning(SAMPLES + 1)[:SAMPLES]
    spectrum = np.fft.rfft((record - record.mean()) * window)
    return np.abs(spectrum) ** 2


def sndr_db(samples, sample_rate, bandwidth):
    """SNDR in dB within 0..bandwidth; the tone is the largest in-band bin."""
    return band_sndr_db(power_spectrum(samples), sample_rate, bandwidth)


def averaged_sndr_db(records, sample_rate, bandwidth):
    """SNDR of the mean of the records' power spectra (one record a noise seed)."""
    records = list(records)
    if not records:
        raise SpectrumError("no records to average")
    powers = [power_spectrum(record) for record in records]
    return band_sndr_db(np.mean(powers, axis=0), sample_rate, bandwidth)


def band_sndr_db(power, sample_rate, bandwidth):
    """SNDR in dB of a power spectrum of SAMPLES points within 0..bandwidth."""
    if not 0 < bandwidth <= sample_rate / 2:
        raise SpectrumError("bandwidth must lie between 0 and half the sample rate")
    if not np.all(np.isfinite(power)):
        raise SpectrumError("spectrum holds a value that is not finite")
    band_end = int(math.floor(bandwidth / sample_rate * SAMPLES))
    if band_end <= DC_BINS + 2 * SIGNAL_HALF_WIDTH:
        raise SpectrumError("band too narrow for 8192 samples")

    in_band = power[: band_end + 1].copy()
    in_band[:DC_BINS] = 0.0
    tone = int(np.argmax(in_band))
    if in_band[tone] <= 0.0:
        raise SpectrumError("no tone in band")

    low = max(tone - SIGNAL_HALF_WIDTH, DC_BINS)
    high = min(tone + SIGNAL_HALF_WIDTH, band_end)
    signal = in_band[low : high + 1].sum()
    noise = in_band.sum() - signal
    if noise <= 0.0:
        raise SpectrumError("no noise in band: record too clean to measure")
    return 10.0 * math.log10(signal / noise)


def peak(values):
    """Largest finite figure of a sweep and its index."""
    values = list(values)
    if not values:
        raise SpectrumError("empty sweep")
    if not all(math.isfinite(value) for value in values):
        raise SpectrumError("sweep holds a value that is not finite")
    index = max(range(len(values)), key=values.__getitem__)
    return values[index], index


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+", help="one sample a line; several files give the peak")
    parser.add_argument("--fs", type=float, required=True, help="sample rate, Hz")
    parser.add_argument("--band", type=float, required=True, help="signal band, Hz")
    parser.add_argument("--name", default="sndr_db", help="figure name to print")
    args = parser.parse_args(argv)

    try:
        figures = [sndr_db(read_record(path), args.fs, args.band) for path in args.records]
        best, index = peak(figures)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    for path, figure in zip(args.records, figures):
        print(f"# {path}: {figure:.2f} dB")
    print(f"{args.name} = {best:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
