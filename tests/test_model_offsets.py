# The model's offsets read from block runs with known sources in series, at tt on the schematic

import pytest

from athlix import corners, model

LEAVES = ["athlix_gm_core", "athlix_gm_cmfb", "athlix_int2", "athlix_cmp", "athlix_lsdn",
          "athlix_dac", "athlix_bias", "athlix_gain"]


@pytest.fixture
def typical(tmp_path, monkeypatch):
    """Set up the files and variables that signoff gives a command bench at tt."""
    header = tmp_path / "header.spice"
    header.write_text(corners.header("tt"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((corners.ROOT / "netlist" / f"{name}.spice").read_text()
                                 for name in LEAVES))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return tmp_path


def test_input_offset_has_the_model_sign(typical):
    print("harmonic block with 20 mV in series with inp")
    offset = model.harmonic_block(typical / "input", input_offset=0.02)["offset"]
    print(f"OFFSET = {offset * 1e3:.3f} mV")
    assert offset == pytest.approx(0.02, abs=1e-3)


def test_comparator_offset_has_the_model_sign(typical):
    print("comparator block with 10 mV in series with the comparator's inp")
    offset = model.comparator_block(typical / "comparator", comparator_offset=0.01)["cmp_offset"]
    print(f"CMP_OFFSET = {offset * 1e3:.3f} mV")
    assert offset == pytest.approx(0.01, abs=0.5e-3)
