# Over-range bench's readings on waveforms of a known loop

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import overrange  # noqa: E402
from athlix import MeasureError  # noqa: E402
from athlix.density import error_pct_fs  # noqa: E402
from athlix.loop import simulate  # noqa: E402
from athlix.modulator import PERIOD, window_start  # noqa: E402

FIGURES = dict(gm1=1.38e-6, id1=1.2e-6, c1=12.7e-12, gm2=10e-6, id2=1.5e-6, c2=5.3e-12)
SUBSTEPS = 16
FULL = FIGURES["id1"] / FIGURES["gm1"] / 0.8 * 100


def record(sign, levels, gm1_loop=FIGURES["gm1"]):
    """Return waveforms of an ideal loop through the bench's schedule, each level's input
    given by levels (inputs in order, the return last); the loop restarts at each step."""
    steps = overrange.schedule(sign)
    lengths = [overrange.LEVEL_CYCLES] * len(overrange.LEVELS) + [overrange.RETURN_CYCLES]
    bits, v1 = [], [0.0]
    for vin, cycles in zip(levels, lengths):
        decided, trace1, _ = simulate(vin, gm1_loop, FIGURES["id1"], FIGURES["c1"], FIGURES["gm2"],
                                      FIGURES["id2"], FIGURES["c2"], PERIOD, cycles, SUBSTEPS)
        bits += list(decided)
        v1 += list(v1[-1] + trace1[1:])
    t = window_start() + PERIOD * np.arange(len(v1)) / SUBSTEPS
    dout = np.append(np.repeat(np.where(np.array(bits) > 0, 1.2, 0.0), SUBSTEPS), 0.0)
    assert len(steps) == len(levels)
    return {"time": np.concatenate([[0.0], t]), "v(dout)": np.concatenate([[0.0], dout]),
            "v1": np.concatenate([[0.0], v1]), "v2": np.zeros(len(t) + 1)}


@pytest.mark.parametrize("sign", [1, -1])
def test_saturated_levels_read_full_and_the_return_reads_its_input(sign):
    levels = [sign * level for level in (0.6, 0.63, 0.82, 1.0, 2.0, 0.2)]
    results = overrange.readings(record(sign, levels), sign, FIGURES, 1.2)
    readings = [result["reading_pct"] for result in results]
    print("readings", [f"{value:+.2f}" for value in readings])

    # The charge-balanced reading resolves 0.03 V steps far inside one bit of 32 cycles;
    # 1.0 and 2.0 V overload and read full
    assert readings[0] == pytest.approx(sign * 75, abs=0.2)
    assert readings[1] == pytest.approx(sign * 78.75, abs=0.2)
    assert readings[2] == pytest.approx(sign * 102.5, abs=0.3)
    assert readings[3] == pytest.approx(sign * FULL)
    assert readings[4] == pytest.approx(sign * FULL)
    assert abs(results[0]["raw_reading_pct"] - sign * 75) < 2 / 32 * FULL + 1e-9
    error = error_pct_fs(results[5]["u"], sign * 0.2, FIGURES["gm1"], FIGURES["id1"])
    assert abs(error) < 0.1
    assert overrange.foldback(results, sign) == pytest.approx(0.0, abs=1e-9)


def test_wrong_gain_shows_in_the_recovery_error():
    # A loop 8% short of the block's gm1 reads 8% of 0.2 V low: 2% of the 0.8 V full scale
    results = overrange.readings(record(1, [0.6, 0.63, 0.82, 1.0, 2.0, 0.2], FIGURES["gm1"] * 0.92),
                                 1, FIGURES, 1.2)
    error = error_pct_fs(results[5]["u"], 0.2, FIGURES["gm1"], FIGURES["id1"])
    print(f"recovery error {error:+.3f} %FS")
    assert error == pytest.approx(-2.0, abs=0.1)


def reading(vin, value):
    return {"vin": vin, "reading_pct": value}


@pytest.mark.parametrize("order", [1, -1])
def test_foldback_is_the_largest_fall_in_either_order(order):
    rising = [reading(0.6, 75), reading(1.0, 110), reading(2.0, 110), reading(0.2, 25)]
    folded = [reading(0.6, 75), reading(1.0, 110), reading(2.0, 30), reading(0.2, 25)]
    assert overrange.foldback(rising[::order], 1) == pytest.approx(0.0)
    assert overrange.foldback(folded[::order], 1) == pytest.approx(80.0)

    # The negative side falls towards zero when it folds
    mirrored = [reading(-r["vin"], -r["reading_pct"]) for r in folded]
    assert overrange.foldback(mirrored[::order], -1) == pytest.approx(80.0)


def test_two_small_falls_report_the_larger():
    steps = [reading(0.2, 20), reading(0.6, 19), reading(1.0, 40), reading(2.0, 37)]
    assert overrange.foldback(steps, 1) == pytest.approx(3.0)
    assert overrange.foldback(steps[::-1], 1) == pytest.approx(3.0)


def test_too_few_steps_fail():
    with pytest.raises(MeasureError):
        overrange.foldback([reading(0.6, 75)], 1)


def test_short_record_fails():
    waves = record(1, [0.6, 0.63, 0.82, 1.0, 2.0, 0.2])
    cut = waves["time"] < window_start() + 230 * PERIOD
    with pytest.raises(MeasureError, match="leave the record"):
        overrange.readings({name: values[cut] for name, values in waves.items()}, 1, FIGURES, 1.2)


def test_inputs_step_between_clock_edges():
    text = overrange.input_sources(1)
    times = [float(word) for word in text.splitlines()[0].split("pwl(")[1].rstrip(")").split()[::2]]
    start = window_start()
    steps = [(time - start) / PERIOD for time in times[1::2]]
    print("steps at cycles", [f"{step:.3f}" for step in steps])
    assert steps == pytest.approx([39.5, 79.5, 119.5, 159.5, 199.5])
    points = overrange.input_points(-1)
    assert points[0][1] == -0.6 and points[-1][1] == -0.2


# Model against transistors on the schedule

def test_count_difference_known_answer_in_both_orders():
    model_bits = [1, 1, 1, 1, 0, 1, 0, 1]
    circuit_bits = [1, 1, 0, 0, 0, 1, 1, 1]
    print("running counts differ by 0, 0, 1, 2, 2, 2, 1, 1")
    assert overrange.count_difference(model_bits, circuit_bits) == 2.0
    assert overrange.count_difference(circuit_bits, model_bits) == 2.0
    stuck = [1] * 8
    assert overrange.count_difference(stuck, [1, 0] * 4) == 4.0


def test_count_difference_bad_input_fails():
    with pytest.raises(MeasureError):
        overrange.count_difference([1, 0, 1], [1, 0])
    with pytest.raises(MeasureError):
        overrange.count_difference([], [])
    with pytest.raises(MeasureError):
        overrange.count_difference([1, 2], [1, 0])
