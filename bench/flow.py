#!/usr/bin/env python3
# Flow bench: the routed decimator's violations, slack at both corners and derate

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from athlix import MeasureError
from athlix import flow_report as report
from athlix.cli import figure, note, run, signoff_dir

BUILD = Path("build/flow")
RUN = Path("ihp-sg13g2") / report.DESIGN / "base"
LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# The derate is read to 0.01 %, so arrival rounding must stay well inside it
DERATE_STEP = 0.01


def built(path, empty=False):
    """Return the absolute path of a file the flow built; a missing or empty one fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing; run flow/run.sh")
    if not empty and path.stat().st_size == 0:
        raise MeasureError(f"{path} is empty")
    return path.resolve()


def liberty(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    return built(Path(root) / LIBERTY / CORNERS[corner])


def time_corner(folder, corner, derate):
    """Time the routed netlist with one corner's Liberty and return the report sections."""
    results = BUILD / "results" / RUN
    script = report.sta_script(liberty(corner), built(results / "6_final.v"),
                               built(results / "6_final.spef"), built(results / "6_final.sdc"),
                               derate=derate)
    found = report.sections(report.run_sta(folder, f"sta_{corner}", script))
    report.check_units(found["units"])
    report.check_clean(found["check_setup"], f"check_setup at {corner}")
    open_count = report.check_annotation(found["annotation"], found["open_drivers"])
    note(f"{corner}: every connected driver annotated, {open_count} open dummy loads")
    return found


def _measure(argv):
    parser = argparse.ArgumentParser(description="Figures of the routed decimator.")
    parser.parse_args(argv)
    folder = Path(signoff_dir())

    # Detailed routing
    drc = built(BUILD / "reports" / RUN / "5_route_drc.rpt", empty=True).read_text()
    log = built(BUILD / "logs" / RUN / "5_2_route.log").read_text()
    violations = report.route_violations(drc, log)
    note(f"detailed routing left {violations} violations")

    # Slack at each corner, one Liberty at a time
    slack = {}
    found = {}
    for corner in CORNERS:
        found[corner] = time_corner(folder, corner, derate=corner == "slow")
        for side, check in (("max", "setup"), ("min", "hold")):
            slack[check, corner] = report.worst_slack(found[corner][check],
                                                      found[corner][f"{check}_worst"], side)
        note(f"{corner}: setup {slack['setup', corner]:.4f} ns, hold {slack['hold', corner]:.4f} ns")

    # Derate on the slow corner's worst setup and hold paths
    measured = {}
    for side in ("max", "min"):
        pct, bound = report.derate_pct(found["slow"][f"derate_{side}_applied"],
                                       found["slow"][f"derate_{side}_removed"], side)
        if bound > DERATE_STEP / 2:
            raise MeasureError(f"{side} derate {pct:.4f} % is rounded by {bound:.4f} %")
        note(f"slow: {'late' if side == 'max' else 'early'} derate {pct:.4f} % (rounding {bound:.4f} %)")
        measured[side] = round(pct / DERATE_STEP) * DERATE_STEP

    figure("route_violations", violations)
    figure("setup_slack_slow_ns", slack["setup", "slow"])
    figure("hold_slack_slow_ns", slack["hold", "slow"])
    figure("setup_slack_fast_ns", slack["setup", "fast"])
    figure("hold_slack_fast_ns", slack["hold", "fast"])
    figure("derate_pct", min(measured.values()))


def main(argv=None):
    return run(_measure, argv)


if __name__ == "__main__":
    sys.exit(main())
