#!/usr/bin/env python3
# SNDR against input level: the model with this corner's block parameters

import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))

from athlix import model
from athlix.cli import figure, note, run, signoff_dir

FULL_SCALE = 0.4
LEVELS_DBFS = [-60, -50, -40, -30, -20, -12, -6, -3, -2, -1, 0]


def label(level):
    return f"m{-level}" if level < 0 else "0"


def measure(argv):
    folder = Path(signoff_dir()) / "sndr_level"
    note("block runs")
    parameters, _ = model.extract(folder / "blocks")
    for name in model.PARAMETERS:
        figure(name.lower(), parameters[name])

    # One model run a level, with the input noise
    def one(level):
        amplitude = FULL_SCALE * 10 ** (level / 20)
        return model.tone_sndr(folder, f"level_{label(level)}", parameters, amplitude).sndr_db

    with concurrent.futures.ThreadPoolExecutor(model.JOBS) as pool:
        results = list(pool.map(one, LEVELS_DBFS))
    for level, result in zip(LEVELS_DBFS, results):
        figure(f"sndr_db_{label(level)}", result)


if __name__ == "__main__":
    sys.exit(run(measure))
