# First-integrator block decks: the tone's figures and the common-mode state

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import held as hd3  # noqa: E402
from athlix import MeasureError, headroom  # noqa: E402
from athlix.waveform import write_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def write_tone(path, hd3_ratio=0.01, periods=3, name="idiff"):
    t = np.linspace(0, periods * 1e-3, periods * 2000 + 1)
    phase = 2 * np.pi * 1e3 * t
    current = 2e-6 * (np.sin(phase) + hd3_ratio * np.sin(3 * phase))
    write_wrdata(path, {"time": t, name: current})


# Tone figures

def test_tone_known_answer(tmp_path):
    write_tone(tmp_path / "hd3.dat")
    figures = hd3.tone_figures(tmp_path / "hd3.dat")
    print(figures)
    assert figures["hd3_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["hd2_dbc"] < -120
    assert figures["fund_ua"] == pytest.approx(2.0, rel=1e-3)
    write_tone(tmp_path / "hd3.dat", hd3_ratio=0.02, name="i_diff")
    assert hd3.tone_figures(tmp_path / "hd3.dat")["hd3_dbc"] == pytest.approx(-33.98, abs=0.1)


def test_tone_bad_input_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        hd3.tone_figures(tmp_path / "hd3.dat")
    (tmp_path / "hd3.dat").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        hd3.tone_figures(tmp_path / "hd3.dat")
    write_tone(tmp_path / "hd3.dat")
    lines = (tmp_path / "hd3.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "hd3.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        hd3.tone_figures(tmp_path / "hd3.dat")
    write_tone(tmp_path / "hd3.dat", periods=1)
    with pytest.raises(MeasureError, match="do not fit"):
        hd3.tone_figures(tmp_path / "hd3.dat")
    write_wrdata(tmp_path / "hd3.dat", {"time": [0.0, 1.0], "a": [0.0, 1.0], "b": [0.0, 1.0]})
    with pytest.raises(MeasureError, match="no idiff"):
        hd3.tone_figures(tmp_path / "hd3.dat")


# Devices found by their nets

EXTRACTED = """
.subckt athlix_gm_core inp inn outp outn cmc vbn vbnc vbp vbpc vsqa vsqb pre en vdd vss
X11 sp vbpc outp vdd sg13_hv_pmos w=0.0002 l=1u ng=20
X6 outn vbpc sn vdd sg13_hv_pmos w=0.0002 l=1u ng=20
X53 fp bc outp vss sg13_hv_nmos w=6e-05 l=1u ng=6
X55 fn bc outn vss sg13_hv_nmos w=6e-05 l=1u ng=6
X3 fp bs dp vss sg13_hv_nmos w=2e-05 l=5u ng=4
X61 fn bs dn vss sg13_hv_nmos w=2e-05 l=5u ng=4
X37 dqn cmc fn vss sg13_hv_nmos w=2e-05 l=5u ng=4
X38 fp cmc dqp vss sg13_hv_nmos w=1e-05 l=5u ng=2
X39 dqp cmc fp vss sg13_hv_nmos w=1e-05 l=5u ng=2
X40 sp g1a vdd vdd sg13_hv_pmos w=6.6e-05 l=15u ng=2
.ends
"""


def test_devices_found_by_nets_in_schematic_and_extraction():
    schematic = (ROOT / "netlist" / "athlix_gm_core.spice").read_text()
    found = headroom.instances(schematic)
    print(found)
    assert found["output_cascode_p"] == ["xkp"] and found["trimmed_sink_n"] == ["xqn"]
    found = headroom.instances(EXTRACTED)
    assert found["output_cascode_p"] == ["x11"] and found["trimmed_sink_p"] == ["x38", "x39"]
    lines, printed = headroom.probes(EXTRACTED, "xint1.xcore", "xint1.cmc")
    assert "let cmc_v = v(xint1.cmc)" in lines
    assert "@n.xint1.xcore.x39.nsg13_hv_nmos[vdss]" in lines
    assert len(printed) == 1 + 9


def test_missing_device_fails():
    with pytest.raises(MeasureError, match="output_cascode_n"):
        headroom.instances(EXTRACTED.replace("X6 outn vbpc sn", "X6 outn vbpc sx"))
    with pytest.raises(MeasureError, match="no subcircuit"):
        headroom.instances(EXTRACTED.replace("athlix_gm_core", "nokit_core"))


def state(cmc=1.1, margin=0.2, **changes):
    values = {"cmc_v": cmc}
    for index, (label, *_) in enumerate(headroom.DEVICES):
        values[f"margin_{label}_0"] = margin + 0.01 * index
    values.update(changes)
    return values


def test_state_in_range_picks_the_least_margin_in_both_orders():
    result = headroom.check(state(**{"margin_fixed_sink_p_0": 0.08, "margin_fixed_sink_p_1": 0.3}))
    assert result["least_margin_v"] == pytest.approx(0.08)
    assert result["least_margin_device"] == "fixed_sink_p"
    result = headroom.check(state(**{"margin_fixed_sink_p_0": 0.3, "margin_fixed_sink_p_1": 0.08}))
    assert result["least_margin_v"] == pytest.approx(0.08)
    assert headroom.check(state())["cmc_v"] == pytest.approx(1.1)


def test_state_out_of_range_fails():
    with pytest.raises(MeasureError, match="cmc = 0.390"):
        headroom.check(state(cmc=0.39))
    with pytest.raises(MeasureError, match="cmc = 2.890"):
        headroom.check(state(cmc=2.89))
    with pytest.raises(MeasureError, match="sink_cascode_n margin -0.020"):
        headroom.check(state(**{"margin_sink_cascode_n_0": -0.02}))
    values = state()
    del values["margin_trimmed_sink_p_0"]
    with pytest.raises(MeasureError, match="no margin for trimmed_sink_p"):
        headroom.check(values)
    values = state()
    del values["cmc_v"]
    with pytest.raises(MeasureError, match="cmc_v"):
        headroom.check(values)
