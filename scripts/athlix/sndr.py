# Signal to noise and distortion of a bitstream

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from athlix import MeasureError
from athlix.cli import figure, run

# Four-term Blackman-Harris window: sidelobes under -92 dB, so the shaped noise above the band
# leaks less into it than the band holds; its main lobe covers four bins each side
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    signal_db: float     # tone power over a full-scale sine, in dB
    tone_bin: int
    band_bins: int
    power: np.ndarray    # one-sided power of each bin, window-corrected


def window(count):
    """Return the four-term Blackman-Harris window of count points."""
    phase = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** term * weight * np.cos(term * phase)
               for term, weight in enumerate(WINDOW_TERMS))


def power_spectrum(samples):
    """Return the one-sided power per bin of the windowed record, scaled so that a sine of
    amplitude A sums to A^2 / 2 over its main lobe."""
    samples = np.asarray(samples, dtype=float).ravel()
    count = len(samples)
    if count < 64:
        raise MeasureError(f"{count} samples are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds a value that is not finite")
    taper = window(count)
    spectrum = np.fft.rfft((samples - np.mean(samples)) * taper)
    power = np.abs(spectrum) ** 2 / (np.sum(taper ** 2) * count) * 2
    power[0] /= 2
    return power


def sndr(samples, rate, band, tone_bin, full_scale=1.0):
    """Return the SNDR over DC to band of a coherent tone at tone_bin.

    The tone is the power within LOBE_BINS of its bin; everything else in the band, beyond
    the lowest LOBE_BINS bins, is noise and distortion.
    """
    samples = np.asarray(samples, dtype=float).ravel()
    count = len(samples)
    power = power_spectrum(samples)
    band_bins = int(np.floor(band / rate * count))
    if not (rate > 0 and 0 < band <= rate / 2):
        raise MeasureError(f"need a rate > 0 and a band up to half of it, got {rate:g}, {band:g}")
    if not 2 * LOBE_BINS < tone_bin <= band_bins - LOBE_BINS:
        raise MeasureError(f"tone bin {tone_bin} does not fit the band of {band_bins} bins")
    tone = slice(tone_bin - LOBE_BINS, tone_bin + LOBE_BINS + 1)
    signal = float(np.sum(power[tone]))
    inband = power[LOBE_BINS + 1:band_bins + 1]
    noise = float(np.sum(inband)) - signal
    if not signal > 0:
        raise MeasureError("no tone at its bin")
    if not noise > 0:
        raise MeasureError("no noise in the band: the record is not a quantised signal")
    return Spectrum(sndr_db=float(10 * np.log10(signal / noise)),
                    signal_db=float(10 * np.log10(signal / (full_scale ** 2 / 2))),
                    tone_bin=tone_bin, band_bins=band_bins, power=power)


def read_bits(path, column=1):
    """Read 0/1 bits from one column of a whitespace table; '#' starts a comment."""
    try:
        table = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] <= column or table.shape[0] == 0:
        raise MeasureError(f"{path}: no column {column}")
    bits = table[:, column]
    if not set(np.unique(bits).tolist()) <= {0.0, 1.0}:
        raise MeasureError(f"{path}: column {column} holds values other than 0 and 1")
    return bits


def _measure(argv):
    parser = argparse.ArgumentParser(description="SNDR of a bitstream with a coherent tone.")
    parser.add_argument("file", help="table with a 0/1 bit in its second column")
    parser.add_argument("--rate", type=float, default=1.024e6, help="bit rate in Hz")
    parser.add_argument("--band", type=float, default=4e3, help="signal band in Hz")
    parser.add_argument("--tone-bin", type=int, required=True, help="tone's FFT bin")
    arguments = parser.parse_args(argv)
    bits = read_bits(arguments.file)
    result = sndr(2 * bits - 1, arguments.rate, arguments.band, arguments.tone_bin)
    figure("sndr_db", result.sndr_db)
    figure("signal_dbfs", result.signal_db)


def main(argv=None):
    return run(_measure, argv)


if __name__ == "__main__":
    sys.exit(main())
