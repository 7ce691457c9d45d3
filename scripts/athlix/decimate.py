# Sinc3 decimation and sine fit of a short record

import numpy as np

from athlix import MeasureError


def kernel(ratio=128):
    """Return the sinc3 impulse response, normalised to unit sum (3 ratio - 2 taps)."""
    box = np.ones(ratio)
    taps = np.convolve(np.convolve(box, box), box)
    return taps / np.sum(taps)


def sinc3_words(decisions, ratio=128):
    """Return the sinc3 words of a +1/-1 record, one every ratio samples, each over the last
    3 ratio - 2 samples; only words that lie wholly inside the record are given."""
    decisions = np.asarray(decisions, dtype=float).ravel()
    if not set(np.unique(decisions).tolist()) <= {-1.0, 1.0}:
        raise MeasureError("decisions must be -1 or +1")
    taps = kernel(ratio)
    length = len(taps)
    ends = np.arange(length, len(decisions) + 1, ratio)
    if len(ends) < 4:
        raise MeasureError(f"{len(decisions)} samples give {len(ends)} whole words, 4 needed")
    return np.array([np.dot(taps[::-1], decisions[end - length:end]) for end in ends]), ends


def sine_fit(values, times, frequency):
    """Fit a + b sin + c cos at a known frequency; return the amplitude, the fit's rms residual
    and the SNDR that they give."""
    values = np.asarray(values, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(values) < 4 or len(values) != len(times) or not np.all(np.isfinite(values)):
        raise MeasureError("the sine fit needs four or more finite values, one a time")
    if not frequency > 0:
        raise MeasureError(f"need a frequency > 0, got {frequency:g}")
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.ones_like(times), np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    amplitude = float(np.hypot(coefficients[1], coefficients[2]))
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if not rms > 0:
        raise MeasureError("the fit leaves no residual: the record is not quantised")
    return amplitude, rms, float(20 * np.log10(amplitude / np.sqrt(2) / rms))
