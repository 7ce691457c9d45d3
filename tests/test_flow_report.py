# Flow report tests

from pathlib import Path

import pytest

from athlix import MeasureError
from athlix.flow_report import (check_annotation, check_units, derate_pct, drc_count,
                                 route_violations, router_count, sections, slacks, sta_script,
                                 worst_slack)

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def swap_paths(report):
    """Return a two-path report with its paths in the other order."""
    first, second = report.split("Startpoint:")[1:]
    return "Startpoint:" + second.rstrip("\n") + "\n\n" + "Startpoint:" + first


# Detailed routing

def test_drc_report_counts_violations():
    assert drc_count(case("drc_three.rpt")) == 3


def test_empty_drc_report_is_clean():
    assert drc_count("") == 0


def test_drc_report_garbled():
    lines = case("drc_three.rpt").splitlines()
    with pytest.raises(MeasureError, match="no bbox"):
        drc_count("\n".join(line for line in lines if "bbox" not in line))
    with pytest.raises(MeasureError, match="cannot be read"):
        drc_count(case("drc_three.rpt") + "Total violations 3\n")
    with pytest.raises(MeasureError, match="ends inside"):
        drc_count("\n".join(lines[:-1]))


def test_router_log_takes_last_iteration():
    print(case("route_log.txt"))
    assert router_count(case("route_log.txt")) == 0
    log = case("route_log.txt").replace("Number of violations = 0.", "Number of violations = 7.")
    assert router_count(log) == 7


def test_router_log_must_be_complete():
    log = case("route_log.txt")
    with pytest.raises(MeasureError, match="completed"):
        router_count(log.replace("Complete detail routing", "Stopped"))
    with pytest.raises(MeasureError, match="no violation count"):
        router_count("[INFO DRT-0198] Complete detail routing.\n")


def test_report_and_log_must_agree():
    assert route_violations("", case("route_log.txt")) == 0
    with pytest.raises(MeasureError, match="lists 3 violations"):
        route_violations(case("drc_three.rpt"), case("route_log.txt"))


# Slack

def test_worst_setup_slack_known():
    report = case("setup_slow.rpt")
    assert slacks(report) == [97.638519, 386.938904]
    assert worst_slack(report, case("setup_slow_worst.rpt"), "max") == 97.638519


def test_worst_slack_in_both_orders():
    report = case("setup_slow.rpt")
    swapped = swap_paths(report)
    assert slacks(swapped) == [386.938904, 97.638519]
    assert worst_slack(swapped, case("setup_slow_worst.rpt"), "max") == 97.638519


def test_negative_slack_is_worst():
    report = case("setup_slow.rpt").replace("386.938904   slack (MET)", "-0.250000   slack (VIOLATED)")
    summary = "worst slack max -0.250000\n"
    assert worst_slack(report, summary, "max") == -0.25
    assert worst_slack(swap_paths(report), summary, "max") == -0.25


def test_slack_mark_must_match_sign():
    report = case("setup_slow.rpt").replace("97.638519   slack (MET)", "-97.638519   slack (MET)")
    with pytest.raises(MeasureError, match="marked MET"):
        slacks(report)
    report = case("setup_slow.rpt").replace("97.638519   slack (MET)", "97.638519   slack (VIOLATED)")
    with pytest.raises(MeasureError, match="marked VIOLATED"):
        slacks(report)


def test_slack_garbled_or_missing():
    with pytest.raises(MeasureError, match="cannot be read"):
        slacks(case("setup_slow.rpt").replace("97.638519   slack", "97.6e1   slack"))
    with pytest.raises(MeasureError, match="no max paths"):
        worst_slack("No paths found.\n", "worst slack max 1.000000\n", "max")
    with pytest.raises(MeasureError, match="stated"):
        worst_slack(case("setup_slow.rpt"), "worst slack max 386.938904\n", "max")
    with pytest.raises(MeasureError, match="cannot be read"):
        worst_slack(case("setup_slow.rpt"), "worst slack min 97.638519\n", "max")


# Derate

def test_late_derate_known():
    pct, bound = derate_pct(case("derate_max_applied.rpt"), case("derate_max_removed.rpt"), "max")
    print(f"late derate {pct:.5f} % within {bound:.5f} %")
    assert pct == pytest.approx(5.0, abs=0.005)
    assert bound < 0.005


def test_early_derate_known():
    pct, bound = derate_pct(case("derate_min_applied.rpt"), case("derate_min_removed.rpt"), "min")
    print(f"early derate {pct:.5f} % within {bound:.5f} %")
    assert pct == pytest.approx(5.0, abs=0.005)
    assert bound < 0.005


def test_derate_swapped_reads_negative():
    pct, _ = derate_pct(case("derate_max_removed.rpt"), case("derate_max_applied.rpt"), "max")
    assert pct == pytest.approx(-100 * (1 - 1 / 1.05), abs=0.005)
    pct, _ = derate_pct(case("derate_min_applied.rpt"), case("derate_min_removed.rpt"), "max")
    assert pct == pytest.approx(-5.0, abs=0.005)


def test_missing_derate_reads_zero():
    report = case("derate_max_removed.rpt")
    assert derate_pct(report, report, "max")[0] == 0


def test_derate_needs_the_same_path():
    applied = case("derate_max_applied.rpt").replace("place274/X", "place273/X")
    with pytest.raises(MeasureError, match="not the path"):
        derate_pct(applied, case("derate_max_removed.rpt"), "max")


def test_derate_path_garbled():
    applied = case("derate_max_applied.rpt").replace("0.308427    0.410913", "0.308427")
    with pytest.raises(MeasureError, match="cannot be read"):
        derate_pct(applied, case("derate_max_removed.rpt"), "max")
    applied = case("derate_max_applied.rpt").replace("0.308427    0.410913", "0.208427    0.410913")
    with pytest.raises(MeasureError, match="add up"):
        derate_pct(applied, case("derate_max_removed.rpt"), "max")
    applied = case("derate_max_applied.rpt").split("data arrival time")[0].rsplit("\n", 1)[0]
    with pytest.raises(MeasureError, match="no data arrival"):
        derate_pct(applied, case("derate_max_removed.rpt"), "max")
    with pytest.raises(MeasureError, match="exactly one path"):
        derate_pct(case("setup_slow.rpt"), case("derate_max_removed.rpt"), "max")


# Timing run

def test_annotation_allows_open_drivers_only():
    assert check_annotation(case("annotation_slow.rpt"), case("open_drivers_slow.txt")) == 24
    opened = case("open_drivers_slow.txt").replace("clkload7/Y", "")
    with pytest.raises(MeasureError, match="no parasitics, first clkload7/Y"):
        check_annotation(case("annotation_slow.rpt"), opened)
    partial = case("annotation_slow.rpt").replace("Found 0 partially", "Found 2 partially")
    with pytest.raises(MeasureError, match="partially"):
        check_annotation(partial, case("open_drivers_slow.txt"))
    with pytest.raises(MeasureError, match="24 unannotated drivers counted, 23 listed"):
        check_annotation(case("annotation_slow.rpt").replace(" clkload3/Y\n", ""),
                         case("open_drivers_slow.txt"))


def test_units_must_be_ns():
    check_units(" time 1ns\n capacitance 1pF\n")
    with pytest.raises(MeasureError, match="1ps"):
        check_units(" time 1ps\n capacitance 1fF\n")
    with pytest.raises(MeasureError, match="none"):
        check_units("")


def test_sections_need_the_end_mark():
    found = sections("== units\n time 1ns\n== done\n")
    assert found == {"units": " time 1ns", "done": ""}
    with pytest.raises(MeasureError, match="before its end"):
        sections("== units\n time 1ns\n")
    with pytest.raises(MeasureError, match="twice"):
        sections("== units\n== units\n== done\n")


def test_script_reads_every_file():
    script = sta_script("/kit/slow.lib", "/run/6_final.v", "/run/6_final.spef", "/run/6_final.sdc",
                        derate=True)
    for line in ("read_liberty {/kit/slow.lib}", "read_spef {/run/6_final.spef}",
                 "read_sdc {/run/6_final.sdc}", "set_propagated_clock [all_clocks]",
                 "unset_timing_derate", "section done"):
        assert line in script
    with pytest.raises(MeasureError, match="space"):
        sta_script("/kit/slow corner.lib", "/run/6_final.v", "/run/6_final.spef", "/run/6_final.sdc")
