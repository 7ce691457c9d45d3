# Sinc3 words and sine fit with known answers

import numpy as np
import pytest

from athlix import MeasureError
from athlix.decimate import kernel, sine_fit, sinc3_words


def test_kernel_length_and_sum():
    print("kernel of ratio 128")
    taps = kernel(128)
    assert len(taps) == 382
    assert np.sum(taps) == pytest.approx(1.0)
    assert taps[0] == pytest.approx(taps[-1])


def test_words_of_constant_and_pattern():
    print("all ones, and one one in four")
    words, _ = sinc3_words(np.ones(1024))
    assert words == pytest.approx(1.0)
    pattern = np.tile([1, -1, -1, -1], 256)
    words, _ = sinc3_words(pattern)
    assert words == pytest.approx(-0.5, abs=1e-9)


def test_too_short_or_not_bits_fails():
    with pytest.raises(MeasureError):
        sinc3_words(np.ones(500))
    with pytest.raises(MeasureError):
        sinc3_words(np.zeros(1024))


def test_sine_fit_known_answer():
    print("sine of 0.3 with 0.003 rms noise")
    times = np.arange(64) / 8e3
    noise = 0.003 * np.random.default_rng(3).standard_normal(64)
    amplitude, rms, sndr = sine_fit(0.1 + 0.3 * np.sin(2 * np.pi * 1250 * times + 1) + noise,
                                    times, 1250)
    assert amplitude == pytest.approx(0.3, rel=0.02)
    assert rms == pytest.approx(0.003, rel=0.25)
    assert sndr == pytest.approx(20 * np.log10(0.3 / np.sqrt(2) / 0.003), abs=2.5)
    _, _, half = sine_fit(0.1 + 0.15 * np.sin(2 * np.pi * 1250 * times + 1) + noise, times, 1250)
    assert sndr - half == pytest.approx(6.02, abs=0.1)


def test_sine_fit_rejects_bad_input():
    with pytest.raises(MeasureError):
        sine_fit([1, 2, 3], [0, 1, 2], 10)
    with pytest.raises(MeasureError):
        sine_fit(np.sin(np.arange(8.0)), np.arange(8.0), 0)
