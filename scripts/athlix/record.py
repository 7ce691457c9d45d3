# Recorded runs outside signoff

import concurrent.futures
import csv
import os
import re
import subprocess
from pathlib import Path

from athlix import MeasureError, corners, spice
from athlix.cli import note

ROOT = Path(__file__).resolve().parents[2]
RECORDS = ROOT / "doc" / "records"
JOBS = int(os.environ.get("ATHLIX_JOBS", "3"))


def deck_body(path):
    """Return a bench deck without its title, models, includes and .end."""
    lines = Path(path).read_text().splitlines()[1:]
    keep = [line for line in lines
            if not re.match(r"\s*\.(lib|include|end)\b", line, re.I)]
    return "\n".join(keep) + "\n"


def run_at(folder, name, body, corner, replace=None):
    """Run a body at a corner with the project's netlists, some replaced."""
    return spice.run(folder, name, body, models=corners.header(corner),
                     netlist=corners.cells(replace))


def parallel(function, items):
    """Map function over items with one ngspice run a worker."""
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        return list(pool.map(function, items))


def write_csv(name, rows, header_lines):
    """Write rows (dicts) to doc/records/NAME.csv, headed by comment lines."""
    RECORDS.mkdir(parents=True, exist_ok=True)
    path = RECORDS / f"{name}.csv"
    with open(path, "w", newline="") as handle:
        for line in header_lines:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    note(f"wrote {path}")
    return path


def signoff_sim(config, bench, corner, out, *options):
    """Run one bench at one corner through signoff sim into out, a folder under the project."""
    command = ["signoff", "sim", config, bench, "--corner", corner, *options, "--out",
               str(Path(out).relative_to(ROOT))]
    note(" ".join(command))
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise MeasureError(f"signoff sim {bench} at {corner} failed")
