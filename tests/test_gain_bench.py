# Gain bench: g, its drift and its chord from printed currents of a known transconductor

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import gain  # noqa: E402
from athlix import MeasureError  # noqa: E402


def currents(gm1, id1, cubic=0.0, reference="bandgap"):
    """Return the bench's printed currents for gm1 and Id1 at each temperature, with a cubic
    term cubic[label] vin^3 relative to gm1 vin."""
    values = {}
    for label in gain.TEMPERATURES:
        steps = gain.STEPS + gain.CHORDS
        for state, sign in (("high", -1), ("low", 1)):
            for step, vin in steps:
                k3 = cubic.get(label, 0.0) if cubic else 0.0
                out = gm1[label] * (vin + k3 * vin ** 3) + sign * id1[label]
                values[f"i_{reference}_{state}_{step}_{label}"] = out
    return values


def test_flat_gain_has_no_drift_in_both_orders():
    gm1 = {"m40": 1.8e-6, "p27": 1.4e-6, "p125": 0.96e-6}
    id1 = {label: gm1[label] * 0.4 / 0.45 for label in gm1}
    result = gain.gains(currents(gm1, id1), "bandgap")
    print({label: round(point["g"], 6) for label, point in result.items()})
    assert result["p27"]["g"] == pytest.approx(0.45, rel=1e-9)
    assert gain.drift_pct(result) == pytest.approx(0.0, abs=1e-9)

    # 2% high at -40 C, then 3% low at 125 C: the larger wins either way round
    for cold, hot, expected in ((1.02, 0.97, 3.0), (0.97, 1.02, 3.0)):
        skewed = dict(id1, m40=id1["m40"] / cold, p125=id1["p125"] / hot)
        assert gain.drift_pct(gain.gains(currents(gm1, skewed), "bandgap")) == \
            pytest.approx(expected, rel=1e-6)


def test_chord_sees_a_cubic_term_that_the_small_signal_misses():
    gm1 = {"m40": 1.8e-6, "p27": 1.4e-6, "p125": 0.96e-6}
    id1 = {label: gm1[label] * 0.4 / 0.45 for label in gm1}
    result = gain.gains(currents(gm1, id1, cubic={"p125": -0.25}), "bandgap")
    print(f"small-signal drift {gain.drift_pct(result):.3f}%, chord drift"
          f" {gain.drift_pct(result, 'g_full'):.3f}%")
    assert gain.drift_pct(result) == pytest.approx(0.0, abs=0.01)
    # The chord over +-0.4 V of v - 0.25 v^3 is 1 - 0.25 x 0.16 = 0.96
    assert gain.drift_pct(result, "g_full") == pytest.approx(4.0, rel=1e-3)


def test_bad_currents_fail():
    gm1 = {"m40": 1.8e-6, "p27": 1.4e-6, "p125": 0.96e-6}
    id1 = {label: -1e-6 for label in gm1}
    with pytest.raises(MeasureError):
        gain.gains(currents(gm1, id1), "bandgap")
    values = currents(gm1, {label: 1e-6 for label in gm1})
    del values["i_bandgap_low_plus_p27"]
    with pytest.raises(MeasureError, match="i_bandgap_low_plus_p27"):
        gain.gains(values, "bandgap")
