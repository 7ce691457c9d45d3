#!/usr/bin/env python3
# First-integrator block decks with the common-mode loop closed

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from athlix import MeasureError, headroom, record, spice
from athlix.cli import figure, note, run, signoff_dir
from athlix.spectrum import harmonics
from athlix.waveform import read_columns

F0 = 1e3
PERIODS = 2
MARKER = "print cmc_v"


def tone_figures(path):
    """Return HD3, HD2 and the fundamental of the differential current in a wrdata file."""
    names, data = read_columns(path)
    column = next((name for name in ("idiff", "i_diff") if name in names[1:]), None)
    if column:
        current = data[:, names.index(column, 1)]
    elif len(names) == 2:
        current = data[:, 1]
    else:
        raise MeasureError(f"{path}: no idiff column among {' '.join(names)}")
    result = harmonics(data[:, 0], current, F0, PERIODS)
    return {"hd3_dbc": result.hd3_dbc, "hd2_dbc": result.hd2_dbc,
            "fund_ua": result.fundamental * 1e6}


def with_probes(body, netlist, path):
    """Return the deck body with the core's saturation margins printed after cmc."""
    if body.count(MARKER) != 1:
        raise MeasureError(f"the deck does not print cmc_v exactly once ('{MARKER}')")
    probes, printed = headroom.probes(netlist, path)
    return body.replace(MARKER, f"{MARKER}\n{probes}"), printed


def measure(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--path", default="xint1.xcore", help="instance path of the core")
    parser.add_argument("--include", nargs="*", default=[],
                        help="schematic netlists that the configuration does not list")
    parser.add_argument("--tone", help="wrdata file of the differential current to analyse")
    options = parser.parse_args(argv)
    folder = Path(signoff_dir())

    # Run the deck with the margins added
    netlist = spice.cells() + "".join("\n" + Path(path).read_text() for path in options.include)
    body, printed = with_probes(record.deck_body(options.deck), netlist, options.path)
    log = spice.run(folder, Path(options.deck).stem + "_run", body, netlist=netlist)
    values = spice.all_values(log)
    state = headroom.check({name: values[name] for name in printed if name in values})

    # The deck's own figures, then the tone and the common-mode state
    for name, value in values.items():
        if name not in printed:
            figure(name, value)
    if options.tone:
        note(f"reading {folder / options.tone}")
        for name, value in tone_figures(folder / options.tone).items():
            figure(name, value)
    figure("cmc_v", state["cmc_v"])
    figure("least_margin_v", state["least_margin_v"])
    note(f"least margin on the {state['least_margin_device'].replace('_', ' ')}")


if __name__ == "__main__":
    sys.exit(run(measure, sys.argv[1:]))
