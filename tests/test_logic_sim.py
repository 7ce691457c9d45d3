# Counts printed by the decimator's testbenches

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import decim  # noqa: E402
from athlix import MeasureError  # noqa: E402
from athlix.logic_sim import LogicSimError, count, tool  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "decim"
BENCH_LOG = (CASES / "decim_tb_early_ready.log").read_text()
RESET_LOG = (CASES / "decim_reset_tb_data_not_cleared.log").read_text()


def test_counts_of_recorded_runs():
    # The bench with data_ready one word early, and the reset test with data never cleared
    assert count(BENCH_LOG, "failures") == 5530
    assert count(BENCH_LOG, "words_checked") == 103
    assert count(RESET_LOG, "unknown_outputs") == 199144
    assert count(RESET_LOG, "checks") == 10153


def test_missing_count_fails():
    log = "\n".join(line for line in BENCH_LOG.splitlines() if not line.startswith("failures"))
    with pytest.raises(LogicSimError, match="0 times"):
        count(log, "failures")


@pytest.mark.parametrize("value", ["", "55x0", "-3", "5530.0", "nan"])
def test_garbled_count_fails(value):
    log = BENCH_LOG.replace("failures = 5530", f"failures = {value}")
    with pytest.raises(LogicSimError):
        count(log, "failures")


def test_repeated_count_fails():
    with pytest.raises(LogicSimError, match="2 times"):
        count(BENCH_LOG + "failures = 0\n", "failures")


def test_missing_program_fails():
    with pytest.raises(LogicSimError, match="not on the PATH"):
        tool("athlix-no-such-program")


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MeasureError, match="no such file: .*6_final.v"):
        decim.measure(["--netlist", str(tmp_path / "6_final.v")])
