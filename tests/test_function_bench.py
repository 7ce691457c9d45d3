# Function bench's density step on waveforms of a known loop

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import function  # noqa: E402
from athlix import MeasureError, modulator  # noqa: E402
from athlix.loop import simulate  # noqa: E402

BLOCKS = dict(gm1=1.3e-6, id1=1.2e-6, c1=12.7e-12, gm2=10e-6, id2=1.5e-6, c2=5.3e-12)
SUBSTEPS = 32
DELAY_STEPS = 2


def waves(vin, gm1_loop=BLOCKS["gm1"], id2=BLOCKS["id2"], vddl=1.2):
    """Return the bench's waveforms for an ideal loop started at the window's first edge."""
    start = function.window_start()
    cycles = function.CYCLES + 2
    bits, v1, v2 = simulate(vin, gm1_loop, BLOCKS["id1"], BLOCKS["c1"], BLOCKS["gm2"], id2,
                            BLOCKS["c2"], function.PERIOD, cycles, SUBSTEPS)
    t = start + function.PERIOD * np.arange(len(v1)) / SUBSTEPS
    dout = np.repeat(np.where(bits > 0, vddl, 0.0), SUBSTEPS)
    dout = np.append(dout, dout[-1])

    # dout follows each rising clock edge by DELAY_STEPS sub-steps
    dout = np.concatenate([np.full(DELAY_STEPS, dout[0]), dout[:-DELAY_STEPS]])
    clock = np.where(np.arange(len(v1)) % SUBSTEPS < SUBSTEPS // 2, 3.3, 0.0)

    # Give the record a point before the window
    t = np.concatenate([[0.0], t])
    return {"time": t, "v(dout)": np.concatenate([[0.0], dout]), "v(clk)": np.concatenate([[0.0], clock]),
            "v1": np.concatenate([[0.0], v1]), "v2": np.concatenate([[0.0], v2])}


@pytest.mark.parametrize("vin", [-0.4, 0.0, 0.4])
def test_ideal_loop_reads_no_error(vin):
    result = function.density(waves(vin), vin, BLOCKS, 1.2, 3.3)
    print(f"vin {vin:+.1f}: density {result['u']:+.5f}, raw {result['raw']:+.4f},"
          f" error {result['error']:+.4f} %FS, swing ratio {result['ratio']:.3f}")
    assert abs(result["error"]) < 0.05
    assert result["delay"] == pytest.approx(DELAY_STEPS * function.PERIOD / SUBSTEPS, rel=1e-6)
    assert result["ratio"] == pytest.approx(1.0, abs=0.3)


def test_gain_error_of_two_percent_reads_one_percent_fs():
    # The loop runs 2% above the gm1 the bench believes: +0.4 V reads 1.0 %FS high, -0.4 V low
    high = function.density(waves(0.4, gm1_loop=1.02 * BLOCKS["gm1"]), 0.4, BLOCKS, 1.2, 3.3)
    low = function.density(waves(-0.4, gm1_loop=1.02 * BLOCKS["gm1"]), -0.4, BLOCKS, 1.2, 3.3)
    print(f"errors {high['error']:+.3f} and {low['error']:+.3f} %FS")
    assert high["error"] == pytest.approx(1.0, abs=0.1)
    assert low["error"] == pytest.approx(-1.0, abs=0.1)


def test_wrong_way_inner_loop_swings_wide():
    result = function.density(waves(0.0, id2=-BLOCKS["id2"]), 0.0, BLOCKS, 1.2, 3.3)
    print(f"swing ratio with the inner loop reversed: {result['ratio']:.2f}")
    assert result["ratio"] > 2


def test_undecided_output_fails():
    record = waves(0.0)
    record["v(dout)"] = np.full_like(record["v(dout)"], 0.6)
    with pytest.raises(MeasureError):
        function.density(record, 0.0, BLOCKS, 1.2, 3.3)


@pytest.mark.parametrize("settle", [modulator.SETTLE, 2e-6, 7.3e-6])
def test_window_starts_on_a_rising_edge_after_the_settling_time(settle):
    start = modulator.window_start(settle)
    edges = (start - modulator.CLOCK_DELAY - modulator.EDGE / 2) / modulator.PERIOD
    print(f"settle {settle * 1e6:.1f} us: window starts at {start * 1e6:.4f} us, edge {edges:.6f}")
    assert edges == pytest.approx(round(edges), abs=1e-6)
    assert modulator.T_EN + settle <= start < modulator.T_EN + settle + modulator.PERIOD
