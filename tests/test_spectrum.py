# Harmonic distortion tests

import numpy as np
import pytest

from athlix import MeasureError
from athlix.spectrum import harmonics, polynomial
from athlix.waveform import uniform

F0 = 1e3
PERIOD = 1 / F0


def tone(t, hd2=0.0, hd3=0.0, amplitude=2e-6, dc=1e-7):
    phase = 2 * np.pi * F0 * t + 0.3
    return dc + amplitude * (np.sin(phase) + hd2 * np.cos(2 * phase) + hd3 * np.sin(3 * phase + 0.7))


def bench_steps(divisions, end=2.5 * PERIOD):
    """Return uneven time points as a transient with a maximum step of PERIOD/divisions.

    The step shrinks where the sine bends most, as step control does, which
    makes the interpolation error coherent with the tone.
    """
    times = [0.0]
    while times[-1] < end:
        times.append(times[-1] + PERIOD / divisions * (1 - 0.6 * abs(np.sin(2 * np.pi * F0 * times[-1]))))
    return np.array(times)


def printed(values):
    # Round as wrdata prints, to 9 significant digits
    return np.array([float(f"{value:.8e}") for value in values])


def test_known_third_harmonic():
    t = np.linspace(0, 3 * PERIOD, 6001)
    result = harmonics(t, tone(t, hd3=0.01), F0, 2)
    print(f"hd3 {result.hd3_dbc:.3f} dBc, fundamental {result.fundamental:.4g} A")
    assert result.hd3_dbc == pytest.approx(-40.0, abs=0.1)
    assert result.hd2_dbc < -150
    assert result.fundamental == pytest.approx(2e-6, rel=1e-4)
    assert result.dc == pytest.approx(1e-7, rel=1e-3)


def test_double_harmonic_fails_check():
    t = np.linspace(0, 3 * PERIOD, 6001)
    result = harmonics(t, tone(t, hd3=0.02), F0, 2)
    print(f"hd3 at twice the amplitude: {result.hd3_dbc:.3f} dBc")
    assert result.hd3_dbc == pytest.approx(-33.98, abs=0.1)
    assert result.hd3_dbc != pytest.approx(-40.0, abs=0.1)


def test_second_harmonic_and_order():
    t = np.linspace(0, 2 * PERIOD, 4001)
    result = harmonics(t, tone(t, hd2=0.001, hd3=0.1), F0, 1)
    print(f"hd2 {result.hd2_dbc:.2f} dBc, hd3 {result.hd3_dbc:.2f} dBc")
    assert result.hd2_dbc == pytest.approx(-60.0, abs=0.1)
    assert result.hd3_dbc == pytest.approx(-20.0, abs=0.1)
    assert result.hd_dbc(4) < -150


def test_window_from_start():
    t = np.linspace(0, 4 * PERIOD, 8001)
    signal = np.where(t < 2 * PERIOD, tone(t, hd3=0.1), tone(t, hd3=0.001))
    early = harmonics(t, signal, F0, 2, start=0.0)
    late = harmonics(t, signal, F0, 2)
    print(f"early window {early.hd3_dbc:.2f} dBc, last periods {late.hd3_dbc:.2f} dBc")
    assert early.hd3_dbc == pytest.approx(-20.0, abs=0.1)
    assert late.hd3_dbc == pytest.approx(-60.0, abs=0.1)


def test_floor_on_bench_steps():
    t = printed(bench_steps(2000))
    signal = printed(tone(t))
    result = harmonics(t, signal, F0, 2)
    samples = uniform(t, signal, t[-1] - 2 * PERIOD, t[-1], 8192)
    spectrum = np.abs(np.fft.rfft(samples))
    linear_dbc = 20 * np.log10(spectrum[6] / spectrum[2])
    print(f"floor at PERIOD/2000: cubic {result.hd3_dbc:.1f} dBc, linear would give {linear_dbc:.1f} dBc")
    assert result.hd3_dbc < -150
    assert result.hd2_dbc < -150


def test_coarse_steps_need_cubic():
    t = bench_steps(50)
    signal = tone(t)
    samples = uniform(t, signal, t[-1] - 2 * PERIOD, t[-1], 8192)
    spectrum = np.abs(np.fft.rfft(samples))
    linear_dbc = 20 * np.log10(spectrum[6] / spectrum[2])
    cubic_dbc = harmonics(t, signal, F0, 2).hd3_dbc
    print(f"floor at PERIOD/50: linear {linear_dbc:.1f} dBc, cubic {cubic_dbc:.1f} dBc")
    assert linear_dbc > -100
    assert cubic_dbc < -100


def test_short_record_fails():
    t = np.linspace(0, 1.5 * PERIOD, 3001)
    with pytest.raises(MeasureError, match="do not fit"):
        harmonics(t, tone(t), F0, 2)
    with pytest.raises(MeasureError, match="do not fit"):
        harmonics(t, tone(t), F0, 1, start=0.6 * PERIOD)


def test_no_fundamental_fails():
    t = np.linspace(0, 2 * PERIOD, 4001)
    with pytest.raises(MeasureError, match="no fundamental"):
        harmonics(t, np.full_like(t, 1e-6), F0, 2)
    with pytest.raises(MeasureError, match="no fundamental"):
        harmonics(t, np.sin(2 * np.pi * 3 * F0 * t), F0, 2)


def test_bad_trace_fails():
    t = np.linspace(0, 2 * PERIOD, 4001)
    signal = tone(t)
    signal[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        harmonics(t, signal, F0, 2)
    with pytest.raises(MeasureError, match="shape"):
        harmonics(t, tone(t)[:-1], F0, 2)


@pytest.mark.parametrize("a2, a3", [(0.05, -0.02), (-0.05, 0.02), (0.0, 0.3)])
def test_signed_polynomial(a2, a3):
    print(f"polynomial with a2 = {a2}, a3 = {a3}")
    t = bench_steps(400)
    x = 0.2 * np.sin(2 * np.pi * F0 * t + 0.3)
    y = 1e-7 + 1.4e-6 * (x + a2 * x ** 2 + a3 * x ** 3)
    a1, b2, b3 = polynomial(t, y, F0, 2, 0.2)
    assert a1 == pytest.approx(1.4e-6, rel=1e-4)
    assert b2 / a1 == pytest.approx(a2, abs=1e-4)
    assert b3 / a1 == pytest.approx(a3, abs=1e-3)


def test_polynomial_needs_an_amplitude_and_a_tone():
    t = bench_steps(400)
    with pytest.raises(MeasureError):
        polynomial(t, np.sin(2 * np.pi * F0 * t), F0, 2, 0.0)
    with pytest.raises(MeasureError):
        polynomial(t, np.full_like(t, 1e-6), F0, 2, 0.2)
