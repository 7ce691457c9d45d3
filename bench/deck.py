#!/usr/bin/env python3
# Whole-circuit deck under signoff

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from athlix import MeasureError, spice
from athlix.cli import figure, note, run, signoff_dir

STANDALONE = re.compile(r"\s*\.(lib|end)\b|\s*\.include\s+\S*netlist/", re.I)
INCLUDE = re.compile(r"\s*\.include\s+(\S+)\s*$", re.I)
METHOD = re.compile(r"\bmethod=gear\b", re.I)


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


def alternate(body):
    """Return the body with trapezoidal integration in place of gear on its one option line."""
    found = METHOD.findall(body)
    if len(found) != 1:
        raise MeasureError(f"the deck sets method=gear {len(found)} times, not once")
    return METHOD.sub("method=trap", body)


def simulate(folder, name, body):
    """Run the body; once more with the trapezoidal rule if ngspice stops on 'timestep too
    small'. Both runs stay in the folder's log under their own names."""
    try:
        return spice.run(folder, name, body)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        # Keep the first run's message in its own log; every figure comes from the second run
        note(f"{name}: gear stopped before the end ({name}.gear.log); "
             "running again with the trapezoidal rule")
        (Path(folder) / f"{name}.log").rename(Path(folder) / f"{name}.gear.log")
        return spice.run(folder, name, alternate(body))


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
    log = simulate(folder, deck.stem, body_of(deck))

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
