# Merging an extracted netlist's parallel units

import pytest

from athlix import MeasureError
from athlix.merge_units import main, merge

NETLIST = """* test
.subckt cell a b g vdd vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=5u
X1 b g a vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=5u
X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=5u
X3 vss vss vss vss sg13_hv_nmos w=1u l=5u
X4 a b vss rppd l=20u w=1u b=0
X5 vdd vdd vdd rppd l=20u w=1u b=0
C0 a b 1f
.ends
"""


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_units_become_fingers():
    text, merged, dropped = merge(NETLIST)
    print(text)
    assert (merged, dropped) == (1, 2)
    first = next(line for line in devices(text) if line.startswith("X0 "))
    params = dict(word.split("=") for word in first.split() if "=" in word)
    assert params["w"] == "2e-06" and params["ng"] == "2"

    # The second unit faces the other way, so its drain area adds to the group's source area
    assert params["as"] == "3e-12" and params["ad"] == "3e-12"
    assert params["ps"] == "1e-05" and params["pd"] == "1e-05"


def test_unequal_units_and_resistors_stay_apart():
    text, _, _ = merge(NETLIST)
    names = [line.split()[0] for line in devices(text)]
    assert names == ["X0", "X2", "X4"]
    assert "C0 a b 1f" in text


def test_unit_with_own_fingers_fails():
    with pytest.raises(MeasureError, match="fingers"):
        merge(NETLIST.replace("w=2u l=5u", "w=2u l=5u ng=2"))


def test_bad_input_fails(tmp_path):
    assert main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) != 0
    (tmp_path / "flat.spice").write_text("X0 a g b vss sg13_hv_nmos w=1u l=5u\n")
    assert main([str(tmp_path / "flat.spice"), str(tmp_path / "out.spice")]) != 0
    (tmp_path / "bad.spice").write_text(NETLIST.replace("w=1u l=5u\nX1", "w=1q l=5u\nX1"))
    assert main([str(tmp_path / "bad.spice"), str(tmp_path / "out.spice")]) != 0


def test_small_caps_and_floating_metal_drop():
    from athlix.merge_units import drop_small_caps
    text = NETLIST.replace("C0 a b 1f\n", "C0 a b 3f\nC1 a vss 0.5f\nC2 a island 1.5f\nRfloat0 island 0 1e15\n")
    reduced, share = drop_small_caps(text, 1e-15)
    print(reduced)
    assert "C0 a b 3f" in reduced
    assert "C1 " not in reduced and "C2 " not in reduced and "Rfloat0" not in reduced
    assert share == pytest.approx(3 / 5)

    # Nothing is dropped below a smaller floor but the floating metal
    _, share = drop_small_caps(text, 1e-16)
    assert share == pytest.approx(3.5 / 5)


def test_capacitor_without_value_fails():
    from athlix.merge_units import drop_small_caps
    with pytest.raises(MeasureError):
        drop_small_caps(NETLIST.replace("C0 a b 1f", "C0 a b"), 1e-15)
    with pytest.raises(MeasureError):
        drop_small_caps(NETLIST.replace("C0 a b 1f", "C0 a b 1x"), 1e-15)
