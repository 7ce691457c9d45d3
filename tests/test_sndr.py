# SNDR of a record with a known answer

import numpy as np
import pytest

from athlix import MeasureError
from athlix.sndr import power_spectrum, read_bits, sndr

COUNT = 65536
RATE = 1.024e6
BAND = 4e3
TONE_BIN = 67


def tone(amplitude, noise_rms, seed=1):
    generator = np.random.default_rng(seed)
    n = np.arange(COUNT)
    return amplitude * np.sin(2 * np.pi * TONE_BIN * n / COUNT + 0.3) \
        + noise_rms * generator.standard_normal(COUNT)


def expected_db(amplitude, noise_rms):
    # White noise spreads evenly to half the rate; the band keeps band / (rate / 2) of it, less
    # the 13 of its 256 bins that the tone's lobe and DC take
    inband = noise_rms ** 2 * BAND / (RATE / 2) * 243 / 256
    return 10 * np.log10(amplitude ** 2 / 2 / inband)


def test_known_sine_and_noise():
    print("sine of 0.5 in white noise of 0.01 rms")
    result = sndr(tone(0.5, 0.01), RATE, BAND, TONE_BIN)
    assert result.sndr_db == pytest.approx(expected_db(0.5, 0.01), abs=0.6)
    assert result.signal_db == pytest.approx(20 * np.log10(0.5), abs=0.05)


def test_half_amplitude_reads_six_db_less():
    print("halving the tone")
    full = sndr(tone(0.5, 0.01), RATE, BAND, TONE_BIN).sndr_db
    half = sndr(tone(0.25, 0.01), RATE, BAND, TONE_BIN).sndr_db
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_doubled_noise_reads_six_db_less():
    print("doubling the noise")
    low = sndr(tone(0.5, 0.01), RATE, BAND, TONE_BIN).sndr_db
    high = sndr(tone(0.5, 0.02), RATE, BAND, TONE_BIN).sndr_db
    assert low - high == pytest.approx(6.02, abs=0.3)


def test_harmonic_counts_as_distortion():
    print("third harmonic at -40 dBc, no noise but a floor")
    n = np.arange(COUNT)
    samples = 0.5 * np.sin(2 * np.pi * TONE_BIN * n / COUNT) \
        + 0.005 * np.sin(2 * np.pi * 3 * TONE_BIN * n / COUNT) \
        + 1e-6 * np.random.default_rng(2).standard_normal(COUNT)
    assert sndr(samples, RATE, BAND, TONE_BIN).sndr_db == pytest.approx(40.0, abs=0.1)


def test_noise_out_of_band_is_left_out():
    print("noise above the band only")
    n = np.arange(COUNT)
    high = np.sin(2 * np.pi * 20000 * n / COUNT)
    samples = tone(0.5, 1e-4) + 0.3 * high
    clean = sndr(tone(0.5, 1e-4), RATE, BAND, TONE_BIN).sndr_db
    assert sndr(samples, RATE, BAND, TONE_BIN).sndr_db == pytest.approx(clean, abs=0.5)


def test_sine_power_sums_to_half_amplitude_squared():
    print("window scaling")
    power = power_spectrum(tone(0.8, 0.0))
    assert np.sum(power) == pytest.approx(0.32, rel=1e-3)


def test_tone_outside_band_fails():
    with pytest.raises(MeasureError):
        sndr(tone(0.5, 0.01), RATE, BAND, 300)


def test_short_or_broken_record_fails():
    with pytest.raises(MeasureError):
        sndr(np.ones(10), RATE, BAND, TONE_BIN)
    samples = tone(0.5, 0.01)
    samples[100] = np.nan
    with pytest.raises(MeasureError):
        sndr(samples, RATE, BAND, TONE_BIN)


def test_missing_or_garbled_bits_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_bits(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0.1\n1 x 0.2\n")
    with pytest.raises(MeasureError):
        read_bits(garbled)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("0 1 0.1\n1 2 0.2\n")
    with pytest.raises(MeasureError):
        read_bits(wrong)
