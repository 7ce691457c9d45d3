# Wake-up tests

import numpy as np
import pytest

from athlix import MeasureError
from athlix.wakeup import WakeUp, wakeup_time, worst

PERIOD = 976.5625e-9
T_EN = 1e-6
TIME = np.linspace(0, T_EN + 20 * PERIOD, 4001)


def settling(final, step, tau, ripple=0.03):
    """Return a node that starts at final - step at the enable, with clock ripple."""
    elapsed = np.maximum(TIME - T_EN, 0)
    ripple_wave = ripple * np.sin(2 * np.pi * elapsed / PERIOD + 0.4)
    return final - step * np.exp(-elapsed / tau) + ripple_wave


# A node that rises 2.0 V with tau 0.8 us is 10 mV off at 0.8 us ln(200) = 4.239 us
STEP_TIME = np.linspace(0, T_EN + 24 * PERIOD, 24001)


def rising(tau, final=2.0):
    return final * (1 - np.exp(-np.maximum(STEP_TIME - T_EN, 0) / tau))


def test_settling_node_reads_to_the_time_step():
    result = wakeup_time(STEP_TIME, {"vbn": rising(0.8e-6)}, T_EN, PERIOD)
    print(f"tau 0.8 us: {result.time_s * 1e6:.4f} us")
    assert result.settled
    assert result.time_s == pytest.approx(0.8e-6 * np.log(200), abs=0.02e-6)


def test_twice_the_tau_reads_twice_the_time():
    result = wakeup_time(STEP_TIME, {"vbn": rising(1.6e-6)}, T_EN, PERIOD)
    print(f"tau 1.6 us: {result.time_s * 1e6:.4f} us")
    assert result.time_s == pytest.approx(1.6e-6 * np.log(200), abs=0.02e-6)
    assert result.time_s > 4e-6


def test_falling_node_reads_the_same():
    result = wakeup_time(STEP_TIME, {"vbp": 3.3 - rising(0.8e-6)}, T_EN, PERIOD)
    assert result.time_s == pytest.approx(0.8e-6 * np.log(200), abs=0.02e-6)


# Common-mode nodes carry clock ripple, which the one-period average removes
SLOW = settling(1.2, 0.5, 0.8e-6)
FAST = settling(1.65, -0.3, 0.3e-6)


def test_slow_node_listed_first():
    result = wakeup_time(TIME, {"cm_slow": SLOW, "cm_fast": FAST}, T_EN, PERIOD,
                         averaged=["cm_slow", "cm_fast"])
    print(f"wake-up {result.time_s * 1e6:.3f} us, last node {result.last_node}")
    assert result.settled
    assert result.last_node == "cm_slow"
    assert result.time_s > result.node_times["cm_fast"]


def test_slow_node_listed_last():
    first = wakeup_time(TIME, {"cm_slow": SLOW, "cm_fast": FAST}, T_EN, PERIOD,
                        averaged=["cm_slow", "cm_fast"])
    second = wakeup_time(TIME, {"cm_fast": FAST, "cm_slow": SLOW}, T_EN, PERIOD,
                         averaged=["cm_fast", "cm_slow"])
    assert second.last_node == "cm_slow"
    assert second.time_s == pytest.approx(first.time_s, rel=1e-12)


def test_average_removes_ripple_and_keeps_the_settling():
    # 0.5 V exp(-t/0.8 us) under 30 mV ripple reaches 10 mV near 0.8 us ln(50) = 3.13 us; the
    # one-period average of the exponential reads about 4% later
    result = wakeup_time(TIME, {"cm": SLOW}, T_EN, PERIOD, averaged=["cm"])
    print(f"averaged: {result.time_s * 1e6:.3f} us")
    assert result.time_s == pytest.approx(0.8e-6 * np.log(50), rel=0.08)

    # Judged by its value, the ripple alone keeps the same node outside 10 mV to the end
    plain = wakeup_time(TIME, {"cm": SLOW}, T_EN, PERIOD)
    assert not plain.settled


def test_tolerance_moves_the_answer():
    tight = wakeup_time(TIME, {"cm": SLOW}, T_EN, PERIOD, averaged=["cm"])
    loose = wakeup_time(TIME, {"cm": SLOW}, T_EN, PERIOD, averaged=["cm"], tol=0.03)
    print(f"10 mV {tight.time_s * 1e6:.3f} us, 30 mV {loose.time_s * 1e6:.3f} us")
    assert loose.time_s == pytest.approx(tight.time_s - 0.8e-6 * np.log(3), rel=0.05)


def test_ripple_alone_is_not_settling():
    flat = settling(1.0, 0.0, 1e-6, ripple=0.2)
    result = wakeup_time(TIME, {"cm": flat}, T_EN, PERIOD, averaged=["cm"])
    print(f"ripple only: {result.time_s * 1e6:.3f} us, settled {result.settled}")
    # Only the average window that straddles the enable, where the ripple starts, reads outside
    assert result.settled
    assert result.time_s < PERIOD / 2


def test_drift_never_settles():
    drift = 1.0 + 0.005 * np.maximum(TIME - T_EN, 0) / PERIOD
    result = wakeup_time(TIME, {"cm": SLOW, "vdrift": drift}, T_EN, PERIOD, averaged=["cm"])
    print(f"drifting node: {result.time_s * 1e6:.3f} us, settled {result.settled}, last {result.last_node}")
    assert not result.settled
    assert result.last_node == "vdrift"
    assert result.time_s == pytest.approx(TIME[-1] - T_EN)


def test_missing_averaged_node_fails():
    with pytest.raises(MeasureError, match="missing"):
        wakeup_time(TIME, {"vbn": SLOW}, T_EN, PERIOD, averaged=["cm1"])


def test_worst_in_both_orders():
    fast = WakeUp(time_s=2e-6, last_node="vbn", settled=True)
    slow = WakeUp(time_s=3e-6, last_node="vcm2", settled=True)
    stuck = WakeUp(time_s=2.5e-6, last_node="vbp", settled=False)
    assert worst([slow, fast]) is slow
    assert worst([fast, slow]) is slow
    assert worst([stuck, slow]) is stuck
    assert worst([slow, stuck]) is stuck
    with pytest.raises(MeasureError):
        worst([])


def test_short_record_fails():
    short = TIME < T_EN + 8.5 * PERIOD
    with pytest.raises(MeasureError, match="periods after the enable"):
        wakeup_time(TIME[short], {"vbn": SLOW[short]}, T_EN, PERIOD)


@pytest.mark.parametrize("nodes, t_en, period, message", [
    ({}, T_EN, PERIOD, "no nodes"),
    ({"vbn": SLOW[:-1]}, T_EN, PERIOD, "shape"),
    ({"vbn": SLOW}, -1e-6, PERIOD, "before the record"),
    ({"vbn": SLOW}, T_EN, 0.0, "not positive"),
    ({"vbn": np.where(TIME > 5e-6, np.nan, SLOW)}, T_EN, PERIOD, "not finite"),
])
def test_bad_input_fails(nodes, t_en, period, message):
    with pytest.raises(MeasureError, match=message):
        wakeup_time(TIME, nodes, t_en, period)


def write_record(folder, columns, env):
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{columns[name][k]:.10e}" for name in names)
                                for k in range(len(columns[names[0]]))]
    (folder / "run.dat").write_text("\n".join(rows) + "\n")
    (folder / "run.env").write_text("".join(f"{key} = {value!r}\n" for key, value in env.items()))


def test_end_cuts_a_later_disturbance(tmp_path):
    from athlix.wakeup import measure_files
    # Add a 0.5 V step after t_end; the cut record must not see it
    late = np.where(TIME > T_EN + 15 * PERIOD, 0.5, 0.0)
    write_record(tmp_path, {"time": TIME, "cm1": SLOW + late},
                 {"t_en": T_EN, "period": PERIOD, "t_end": T_EN + 15 * PERIOD})
    result = measure_files(tmp_path / "run.dat", tmp_path / "run.env")
    print(f"cut record: {result.time_s * 1e6:.3f} us")
    assert result.settled
    assert result.time_s == pytest.approx(0.8e-6 * np.log(50), rel=0.08)

    # Without t_end the step leaves the node unsettled
    write_record(tmp_path, {"time": TIME, "cm1": SLOW + late}, {"t_en": T_EN, "period": PERIOD})
    assert not measure_files(tmp_path / "run.dat", tmp_path / "run.env").settled


def test_end_outside_the_record_fails(tmp_path):
    from athlix.wakeup import measure_files
    write_record(tmp_path, {"time": TIME, "vbn": SLOW},
                 {"t_en": T_EN, "period": PERIOD, "t_end": TIME[-1] * 2})
    with pytest.raises(MeasureError):
        measure_files(tmp_path / "run.dat", tmp_path / "run.env")
    write_record(tmp_path, {"time": TIME, "vbn": SLOW},
                 {"t_en": T_EN, "period": PERIOD, "t_end": T_EN / 2})
    with pytest.raises(MeasureError):
        measure_files(tmp_path / "run.dat", tmp_path / "run.env")
