#!/usr/bin/env python3
# SNDR bench: the model with this corner's block parameters

import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from athlix import model
from athlix.cli import figure, note, run, signoff_dir
from athlix.modulator import PERIOD

AMPLITUDE = 0.2


def measure(argv):
    folder = Path(signoff_dir()) / "sndr"

    # Block runs at this corner
    note("block runs")
    parameters, figures = model.extract(folder / "blocks")
    for name in model.PARAMETERS:
        figure(name.lower(), parameters[name])
    figure("noise_rms_uv", figures["noise_rms"] * 1e6)
    figure("noise_rms_fit_uv", figures["noise_rms_fit"] * 1e6)
    figure("gain1", figures["gain1"])
    figure("gain2", figures["gain2"])

    # The tone, with the input noise and without it
    runs = {"noisy": parameters, "quiet": dict(parameters, NOISE_DENSITY=0.0)}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        results = dict(zip(runs, pool.map(
            lambda name: model.tone_sndr(folder, f"tone_{name}", runs[name], AMPLITUDE), runs)))
    figure("tone_hz", model.TONE_BIN / (model.RECORD_CYCLES * PERIOD))
    figure("signal_dbfs", results["noisy"].signal_db)
    figure("sndr_without_noise_db", results["quiet"].sndr_db)
    figure("sndr_db", results["noisy"].sndr_db)


if __name__ == "__main__":
    sys.exit(run(measure))
