# HD3 bench floor with an ideal linear transconductor

import shutil
import subprocess
from pathlib import Path

import pytest

from athlix import record
from athlix.spectrum import harmonics
from athlix.waveform import read_wrdata


def floor_deck():
    """Return the HD3 bench with the first integrator swapped for a linear 1.6 uS element, its
    outputs tied to vcm, since the bench holds only their difference."""
    body = record.deck_body(record.ROOT / "bench" / "hd3.sp")
    line = next(line for line in body.splitlines() if line.startswith("xint1 "))
    assert "athlix_int1" in line
    body = body.replace("let cmc_v = v(xint1.cmc)", "let cmc_v = v(vcm)")
    return body.replace(line, "gideal outn outp inp inn 1.6u\nrtie outp vcm 1meg")


def test_floor_is_below_100_dbc(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    print("running the HD3 bench on an ideal element")
    record.run_at(tmp_path, "hd3_floor", floor_deck(), "tt")
    data = read_wrdata(tmp_path / "hd3.dat")
    result = harmonics(data["time"], data["idiff"], 1e3, 2)
    print(f"floor: HD3 {result.hd3_dbc:.1f} dBc, HD2 {result.hd2_dbc:.1f} dBc,"
          f" fundamental {result.fundamental * 1e6:.4f} uA")
    assert result.fundamental == pytest.approx(1.6e-6 * 0.2, rel=0.02)
    assert result.hd3_dbc < -100


def test_floor_sees_a_cubic_term(tmp_path):
    # A cubic term of v**3 at 0.2 V peak gives a third harmonic of 1% of the fundamental
    body = floor_deck().replace("gideal outn outp inp inn 1.6u\n",
                                "bideal outn outp i=1.6u*(v(inp,inn)+v(inp,inn)*v(inp,inn)*v(inp,inn))\n")
    record.run_at(tmp_path, "hd3_cubic", body, "tt")
    data = read_wrdata(tmp_path / "hd3.dat")
    result = harmonics(data["time"], data["idiff"], 1e3, 2)
    print(f"cubic: HD3 {result.hd3_dbc:.1f} dBc")
    assert result.hd3_dbc == pytest.approx(-40.0, abs=1.0)
