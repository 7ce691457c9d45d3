#!/usr/bin/env python3
# Decimator bench: self-checking testbench and reset test on the RTL and the routed netlist

import argparse
import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from athlix import MeasureError, logic_sim
from athlix.cli import figure, note, run, signoff_dir

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "athlix_sinc3.sv"
NETLIST = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "athlix_sinc3" / "base" / "6_final.v"
MODEL = ROOT / "model" / "athlix_dsm_model.sv"
BENCH = ROOT / "bench" / "decim_tb.sv"
RESET_BENCH = ROOT / "bench" / "decim_reset_tb.sv"
JOBS = 2


def run_view(folder, view, design):
    """Compile and run both testbenches around one view of the decimator and return their counts."""
    bench = logic_sim.compile_bench(folder, f"decim_tb_{view}", "athlix_decim_tb",
                                    [BENCH, MODEL, *design])
    reset = logic_sim.compile_bench(folder, f"decim_reset_tb_{view}", "athlix_decim_reset_tb",
                                    [RESET_BENCH, *design])
    bench_log = logic_sim.simulate(folder, f"decim_tb_{view}", bench)
    reset_log = logic_sim.simulate(folder, f"decim_reset_tb_{view}", reset)
    counts = {
        "failures": logic_sim.count(bench_log, "failures"),
        "words_checked": logic_sim.count(bench_log, "words_checked"),
        "unknown_outputs": logic_sim.count(reset_log, "unknown_outputs"),
        "reset_checks": logic_sim.count(reset_log, "checks"),
    }

    # A bench that compared nothing has not run
    if counts["words_checked"] == 0 or counts["reset_checks"] == 0:
        raise MeasureError(f"{view}: the benches checked {counts['words_checked']} words and made "
                           f"{counts['reset_checks']} reset checks")
    note(f"{view}: {counts['failures']} failures over {counts['words_checked']} words, "
         f"{counts['unknown_outputs']} unknown output bits")
    return counts


def measure(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=RTL, help="decimator RTL")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="routed gate-level netlist")
    options = parser.parse_args(argv)
    folder = Path(signoff_dir()) / "decim"

    # Both views at once, once every file is there
    views = {"rtl": [options.rtl], "netlist": [options.netlist, *logic_sim.cell_models()]}
    for path in [BENCH, RESET_BENCH, MODEL, *views["rtl"], *views["netlist"]]:
        if not path.is_file():
            raise MeasureError(f"no such file: {path}")
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        futures = {view: pool.submit(run_view, folder, view, design)
                   for view, design in views.items()}
        results = {view: future.result() for view, future in futures.items()}

    # Figures
    for view, counts in results.items():
        figure(f"failures_{view}", counts["failures"])
        figure(f"unknown_outputs_{view}", counts["unknown_outputs"])
        figure(f"words_checked_{view}", counts["words_checked"])
    figure("failures", sum(counts["failures"] for counts in results.values()))
    figure("unknown_outputs", sum(counts["unknown_outputs"] for counts in results.values()))


if __name__ == "__main__":
    sys.exit(run(measure))
