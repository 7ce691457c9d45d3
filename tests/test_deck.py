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


def test_half_step_halves_the_maximum_step_only():
    body = "option method=gear reltol=1e-4 trtol=20\ntran 5n 41.4u 0 10n\n"
    out = spice.with_half_step(body)
    assert "tran 5n 41.4u 0 5e-09\n" in out and "method=gear" in out
    assert "tran 2e-09 0.000255 0 2.5e-09" in spice.with_half_step("tran 2e-09 0.000255 0 5e-09")


def test_half_step_needs_one_tran_line():
    with pytest.raises(MeasureError):
        spice.with_half_step("tran 5n 41.4u\n")
    with pytest.raises(MeasureError):
        spice.with_half_step("tran 5n 1u 0 10n\ntran 5n 2u 0 10n\n")


def test_stopped_runs_are_tried_in_turn(tmp_path, monkeypatch):
    tried = []

    def fake_run(folder, name, body, minutes=30, netlist=None):
        tried.append(body)
        (Path(folder) / f"{name}.log").write_text("log")
        if len(tried) < 3:
            raise spice.SimulationError("ngspice failed: Timestep too small")
        return "done"

    monkeypatch.setattr(spice, "run", fake_run)
    body = "option method=gear reltol=1e-4\ntran 5n 41.4u 0 10n\n"
    assert spice.run_gear_then_trap(tmp_path, "deck", body) == "done"
    assert "method=gear" in tried[0] and "method=trap" in tried[1]
    assert "method=gear" in tried[2] and "0 5e-09" in tried[2]
    assert (tmp_path / "deck.gear.log").is_file() and (tmp_path / "deck.trap.log").is_file()

    # A run that stops for another reason, or the last one, fails at once
    tried.clear()
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: (_ for _ in ()).throw(
        spice.SimulationError("ngspice failed: singular matrix")))
    with pytest.raises(spice.SimulationError, match="singular"):
        spice.run_gear_then_trap(tmp_path, "other", body)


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
        assert "method=gear" in spice.with_half_step(body)
