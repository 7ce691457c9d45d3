#!/usr/bin/env python3
# Whole-circuit deck under signoff

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from athlix import MeasureError, spice
from athlix.cli import figure, run, signoff_dir

STANDALONE = re.compile(r"\s*\.(lib|end)\b|\s*\.include\s+\S*netlist/", re.I)
INCLUDE = re.compile(r"\s*\.include\s+(\S+)\s*$", re.I)


def body_of(deck):
    """Return the deck without its title, models, netlist includes and .end, which signoff's
    header and cells replace; other includes (the bench drivers) get their full path."""
    lines = []
    for line in Path(deck).read_text().splitlines()[1:]:
        if STANDALONE.match(line):
            continue
        include = INCLUDE.match(line)
        if include:
            line = f".include {(Path(deck).parent / include[1]).resolve()}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def measure(argv):
    args = list(argv)
    post = None
    if "--post" in args:
        at = args.index("--post")
        if at + 1 >= len(args):
            raise MeasureError("--post needs a script")
        post = args[at + 1]
        del args[at:at + 2]
    if not args:
        raise MeasureError("usage: deck.py DECK [FIGURE ...] [--post SCRIPT]")
    deck, names = Path(args[0]), args[1:]
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such deck")

    # Run in the folder that signoff gives this corner
    folder = Path(signoff_dir())
    log = spice.run_gear_then_trap(folder, deck.stem, body_of(deck))

    # Print the figures that the deck printed; each must be there
    for name, value in spice.values(log, [name.lower() for name in names]).items():
        figure(name, value)

    # Measure what the deck wrote
    if post:
        done = subprocess.run([sys.executable, post], cwd=Path(__file__).resolve().parents[1])
        if done.returncode != 0:
            raise MeasureError(f"{post} exited with status {done.returncode}")


if __name__ == "__main__":
    sys.exit(run(measure, sys.argv[1:]))
