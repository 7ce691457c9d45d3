# Whole-circuit deck runner

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import deck  # noqa: E402
from athlix import MeasureError, spice  # noqa: E402


def test_alternate_swaps_gear_for_trap_only():
    body = "option method=gear reltol=1e-4 trtol=20\ntran 5n 41.4u 0 10n\n"
    out = spice.with_trap(body)
    assert "option method=trap reltol=1e-4 trtol=20\n" in out
    assert "tran 5n 41.4u 0 10n" in out


def test_alternate_needs_one_gear_option():
    with pytest.raises(MeasureError):
        spice.with_trap("option reltol=1e-4\n")
    with pytest.raises(MeasureError):
        spice.with_trap("option method=gear\noption method=gear\n")


def test_body_drops_models_and_netlists_and_resolves_other_includes(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text("title\n.lib cornerMOShv.lib mos_tt\n.include ../netlist/athlix_dsm.spice\n"
                    ".include drivers.spice\nvdd vdd 0 3.3\n.end\n")
    body = deck.body_of(path)
    assert ".lib" not in body and "netlist" not in body and ".end" not in body
    assert f".include {(tmp_path / 'drivers.spice').resolve()}" in body
    assert "vdd vdd 0 3.3" in body and "title" not in body


def test_bench_decks_integrate_with_gear_once():
    root = Path(__file__).resolve().parents[1]
    for name in ("wakeup.sp", "supply.sp"):
        body = deck.body_of(root / "bench" / name)
        assert "method=trap" in spice.with_trap(body)
