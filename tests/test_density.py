# Bitstream density tests

import numpy as np
import pytest

from athlix import MeasureError
from athlix.density import bits_from_waveform, charge_balanced, error_pct_fs, worst_error, output_delay

PERIOD = 976.5625e-9
GM1 = 1.65e-6
ID1 = 1.2e-6
C1 = 12e-12
GM2 = 10e-6
C2 = 5e-12
ID2 = 1.5 * PERIOD * GM2 * ID1 / C1
CYCLES = 128


def ideal_loop(vin, gm1=GM1, cycles=CYCLES):
    """Run the ideal second-order loop and return the decisions and V1 at every edge.

    The integrators are solved exactly over each period with D held.
    """
    v1 = np.zeros(cycles + 1)
    v2 = 0.0
    decisions = np.zeros(cycles)
    for k in range(cycles):
        decisions[k] = 1.0 if v2 >= 0 else -1.0
        slope = (gm1 * vin - ID1 * decisions[k]) / C1
        v2 += (GM2 * (v1[k] * PERIOD + slope * PERIOD**2 / 2) - ID2 * decisions[k] * PERIOD) / C2
        v1[k + 1] = v1[k] + slope * PERIOD
    return decisions, v1


@pytest.mark.parametrize("vin", [-0.4, 0.0, 0.4])
def test_charge_balance_matches_ideal(vin):
    decisions, v1 = ideal_loop(vin)
    density = charge_balanced(decisions, v1[0], v1[-1], C1, ID1, PERIOD)
    error = error_pct_fs(density, vin, GM1, ID1)
    raw_error = error_pct_fs(np.mean(decisions), vin, GM1, ID1)
    swapped_error = error_pct_fs(charge_balanced(decisions, v1[-1], v1[0], C1, ID1, PERIOD),
                                 vin, GM1, ID1)
    print(f"vin {vin:+.1f} V: density {density:+.6f}, error {error:+.2e} %FS,"
          f" raw mean(D) error {raw_error:+.3f} %FS, swapped V1 {swapped_error:+.3f} %FS")
    assert density == pytest.approx(GM1 * vin / ID1, abs=1e-9)
    assert abs(error) < 0.2
    assert abs(swapped_error - 2 * raw_error) < 1e-9


def test_raw_mean_is_off():
    # The swapped correction must break the 0.2 %FS bar, or the test above proves nothing
    raw = [error_pct_fs(np.mean(ideal_loop(vin)[0]), vin, GM1, ID1) for vin in (-0.4, 0.0, 0.4)]
    print("raw mean(D) errors in %FS:", np.round(raw, 3))
    assert max(abs(value) for value in raw) > 0.2


def test_bits_of_either_kind():
    decisions, v1 = ideal_loop(0.25)
    bits = (decisions > 0).astype(int)
    signed = charge_balanced(decisions, v1[0], v1[-1], C1, ID1, PERIOD)
    unsigned = charge_balanced(bits, v1[0], v1[-1], C1, ID1, PERIOD)
    assert signed == unsigned


@pytest.mark.parametrize("loop_gain, expected", [(1.02, 1.0), (0.98, -1.0)])
def test_known_gain_error(loop_gain, expected):
    decisions, v1 = ideal_loop(0.4, gm1=GM1 * loop_gain)
    density = charge_balanced(decisions, v1[0], v1[-1], C1, ID1, PERIOD)
    error = error_pct_fs(density, 0.4, GM1, ID1)
    print(f"gm1 x {loop_gain}: error {error:+.4f} %FS")
    assert error == pytest.approx(expected, abs=0.01)


def test_error_scale():
    # A reading 0.008 V high is 1 % of 0.8 Vpp
    u_ideal = GM1 * 0.2 / ID1
    assert error_pct_fs(u_ideal + 0.008 * GM1 / ID1, 0.2, GM1, ID1) == pytest.approx(1.0)
    assert error_pct_fs(u_ideal - 0.008 * GM1 / ID1, 0.2, GM1, ID1) == pytest.approx(-1.0)


def test_worst_error_keeps_sign():
    assert worst_error([0.5, -1.2, 0.9]) == -1.2
    assert worst_error([-1.2, 0.5, 0.9]) == -1.2
    assert worst_error([0.3, 2.0]) == 2.0
    assert worst_error([2.0, -0.3]) == 2.0
    with pytest.raises(MeasureError):
        worst_error([])
    with pytest.raises(MeasureError):
        worst_error([0.1, float("nan")])


@pytest.mark.parametrize("bits", [[0, 1, 2], [-1, 0, 1], [0.5, 1], [], [1, float("nan")]])
def test_bad_bits_fail(bits):
    with pytest.raises(MeasureError):
        charge_balanced(bits, 0.0, 0.0, C1, ID1, PERIOD)


def clocked_output(levels, swing=3.3):
    """Return a 0 to swing output that changes 100 ns after each rising edge."""
    t = np.linspace(0, len(levels) * PERIOD, len(levels) * 200 + 1)
    index = np.clip(np.floor((t - 100e-9) / PERIOD).astype(int), 0, len(levels) - 1)
    return t, swing * np.asarray(levels, dtype=float)[index]


def test_bits_from_waveform():
    levels = [1, 0, 0, 1, 1, 0, 1, 0]
    t, dout = clocked_output(levels)
    edges = 100e-9 + (np.arange(len(levels)) + 0.5) * PERIOD
    bits = bits_from_waveform(t, dout, edges, 1.65)
    print("bits:", bits.tolist())
    assert bits.tolist() == levels


def test_undecided_sample_fails():
    t, dout = clocked_output([1, 0, 1, 0])
    dout[(t > 1.4e-6) & (t < 1.6e-6)] = 1.7
    with pytest.raises(MeasureError, match="undecided"):
        bits_from_waveform(t, dout, [0.6e-6, 1.5e-6], 1.65)
    with pytest.raises(MeasureError, match="leave the record"):
        bits_from_waveform(t, dout, [0.6e-6, 5e-6], 1.65)


# Clock to dout delay

def clocked(delays, period=1e-6, steps=2000):
    """Return a clock and a dout that toggles after each rising edge by the given delays."""
    cycles = len(delays) + 2
    t = np.linspace(0, cycles * period, cycles * steps + 1)
    clock = np.where((t / period) % 1 < 0.5, 3.3, 0.0)
    dout = np.zeros_like(t)
    level = 0.0
    for index, delay in enumerate(delays):
        level = 1.2 - level
        dout[t >= (index + 1) * period + delay] = level
    return t, clock, dout


def test_output_delay_known_answer_in_both_orders():
    print("dout 3 ns and 12 ns after the edges")
    t, clock, dout = clocked([3e-9, 12e-9, 3e-9])
    delay, count = output_delay(t, clock, 1.65, dout, 0.6, 0.0, 5e-6)
    assert delay == pytest.approx(12e-9, abs=1e-9) and count == 3
    t, clock, dout = clocked([12e-9, 3e-9, 3e-9])
    assert output_delay(t, clock, 1.65, dout, 0.6, 0.0, 5e-6)[0] == pytest.approx(12e-9, abs=1e-9)
    t, clock, dout = clocked([30e-9, 3e-9])
    assert output_delay(t, clock, 1.65, dout, 0.6, 0.0, 4e-6)[0] == pytest.approx(30e-9, abs=1e-9)


def test_output_delay_bad_input_fails():
    t, clock, dout = clocked([3e-9, 3e-9])
    with pytest.raises(MeasureError, match="never changes"):
        output_delay(t, clock, 1.65, np.zeros_like(t), 0.6, 0.0, 3e-6)
    with pytest.raises(MeasureError, match="fewer than two"):
        output_delay(t, np.zeros_like(t), 1.65, dout, 0.6, 0.0, 3e-6)
    glitch = dout.copy()
    glitch[(t > 2.3e-6) & (t < 2.4e-6)] = 1.2 - glitch[(t > 2.3e-6) & (t < 2.4e-6)]
    with pytest.raises(MeasureError, match="more than once"):
        output_delay(t, clock, 1.65, glitch, 0.6, 0.0, 4e-6)
