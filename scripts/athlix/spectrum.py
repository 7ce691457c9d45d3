# Harmonic distortion

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from athlix import MeasureError
from athlix.cli import figure, run
from athlix.waveform import check_trace, read_wrdata, uniform

HARMONICS = 5

# Ratios below this are reported at the floor, so a figure stays finite.
FLOOR_DBC = -300.0


@dataclass(frozen=True)
class Harmonics:
    dc: float
    amplitudes: tuple  # fundamental, then harmonics 2 to 5
    hd2_dbc: float
    hd3_dbc: float

    @property
    def fundamental(self):
        return self.amplitudes[0]

    def hd_dbc(self, order):
        return _dbc(self.amplitudes[order - 1], self.amplitudes[0])


def _dbc(amplitude, fundamental):
    return max(20 * np.log10(max(amplitude / fundamental, 1e-300)), FLOOR_DBC)


def _resampled(t, y, f0, periods, n_per_period, start):
    """Return `periods` whole periods of f0 resampled evenly, the last ones of the record or
    those from `start`."""
    t, y = check_trace(t, y)
    if not f0 > 0 or periods < 1 or int(periods) != periods:
        raise MeasureError(f"need f0 > 0 and a whole number of periods, got {f0:g} Hz, {periods}")
    periods = int(periods)
    span = periods / f0

    # Pick the window
    if start is None:
        start = t[-1] - span
    if start < t[0] - 1e-9 * span or start + span > t[-1] + 1e-9 * span:
        raise MeasureError(
            f"{periods} periods of {f0:g} Hz from {start:g} s do not fit the record"
            f" [{t[0]:g}, {t[-1]:g}] s")

    # Resample with cubic interpolation. Linear interpolation of a sine leaves
    # an error of order (w*h)^2/8, and an uneven time step turns part of it into
    # harmonics (about -100 dBc at a step of 1/200 of the period). The cubic
    # error is of order (w*h)^4.
    return uniform(t, y, start, start + span, periods * n_per_period, cubic=True)


def harmonics(t, y, f0, periods, n_per_period=4096, start=None):
    """Return the DC value and the amplitudes of f0 and its harmonics.

    The window is `periods` whole periods of f0, the last ones of the record
    or those from `start`, and the FFT takes it without a window function.
    """
    if n_per_period < 4 * HARMONICS:
        raise MeasureError(f"{n_per_period} points a period cannot hold {HARMONICS} harmonics")
    samples = _resampled(t, y, f0, periods, n_per_period, start)
    periods = int(periods)
    count = len(samples)

    # Take the harmonic bins
    spectrum = np.fft.rfft(samples) / count
    dc = float(spectrum[0].real)
    amplitudes = tuple(float(2 * abs(spectrum[order * periods]))
                       for order in range(1, HARMONICS + 1))
    fundamental = amplitudes[0]
    floor = max(1e-6 * np.max(np.abs(samples - dc)), 1e-12 * np.max(np.abs(samples)))
    if not fundamental > floor:
        raise MeasureError(f"no fundamental at {f0:g} Hz in the window")
    return Harmonics(dc=dc, amplitudes=amplitudes,
                     hd2_dbc=_dbc(amplitudes[1], fundamental),
                     hd3_dbc=_dbc(amplitudes[2], fundamental))


def polynomial(t, y, f0, periods, amplitude, n_per_period=4096, start=None):
    """Return the signed coefficients a1, a2, a3 of y = a0 + a1 x + a2 x^2 + a3 x^3 for an input
    x = amplitude cos(2 pi f0 t + phase), from the phasors of the first three harmonics.

    The fundamental's phase is the reference, so a2 and a3 keep their signs; a1 must be
    positive.
    """
    if not amplitude > 0:
        raise MeasureError(f"need an input amplitude > 0, got {amplitude:g}")
    samples = _resampled(t, y, f0, periods, n_per_period, start)
    periods = int(periods)
    count = len(samples)
    spectrum = 2 * np.fft.rfft(samples) / count

    # Refer each harmonic to the fundamental's phase
    first = spectrum[periods]
    if not abs(first) > 1e-9 * np.max(np.abs(samples)):
        raise MeasureError(f"no fundamental at {f0:g} Hz in the window")
    unit = first / abs(first)
    second = float((spectrum[2 * periods] / unit ** 2).real)
    third = float((spectrum[3 * periods] / unit ** 3).real)

    # cos^2 gives half its square at 2 f0, cos^3 a quarter of its cube at 3 f0 and three
    # quarters at f0
    a3 = 4 * third / amplitude ** 3
    a2 = 2 * second / amplitude ** 2
    a1 = abs(first) / amplitude - 0.75 * a3 * amplitude ** 2
    return a1, a2, a3


def _measure(argv):
    parser = argparse.ArgumentParser(description="Harmonic distortion of a tone.")
    parser.add_argument("file", help="wrdata file: time, then the signal")
    parser.add_argument("--f0", type=float, default=1e3, help="tone frequency in Hz")
    parser.add_argument("--periods", type=int, default=2, help="last whole periods analysed")
    arguments = parser.parse_args(argv)
    columns = list(read_wrdata(arguments.file).values())
    if len(columns) != 2:
        raise MeasureError(f"{arguments.file}: expected time and one signal")
    result = harmonics(columns[0], columns[1], arguments.f0, arguments.periods)
    figure("hd2_dbc", result.hd2_dbc)
    figure("hd3_dbc", result.hd3_dbc)
    figure("fundamental", result.fundamental)
    figure("dc", result.dc)


def main(argv=None):
    return run(_measure, argv)


if __name__ == "__main__":
    sys.exit(main())
