#!/usr/bin/env python3
# Agreement bench: the model against the transistors on bitstream density

import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import numpy as np

from athlix import model, spice
from athlix.cli import figure, note, run, signoff_dir
from athlix.density import VFS, bits_from_waveform, charge_balanced
from athlix.modulator import JOBS, PERIOD, whole, window_start

INPUTS = [-0.3, 0.1, 0.35]
CYCLES = 128


def label(vin):
    return f"{'m' if vin < 0 else 'p'}{abs(vin) * 100:.0f}"


def transistors(folder, vin, vddl, parameters):
    """Charge-balanced density of the whole circuit at one DC input."""
    inputs = f"vsp sp cmi {vin / 2}\nvsn sn cmi {-vin / 2}"
    start = window_start()
    waves = whole(folder, f"dsm_{label(vin)}", inputs, start + CYCLES * PERIOD + 20e-9)
    t = waves["time"]
    rising = start + PERIOD * np.arange(CYCLES + 1)
    bits = bits_from_waveform(t, waves["v(dout)"], rising[:-1] + PERIOD / 2, vddl / 2)
    v1_start, v1_end = np.interp([rising[0], rising[-1]], t, waves["v1"])
    return (charge_balanced(bits, v1_start, v1_end, parameters["C1"], parameters["ID1"], PERIOD),
            float(np.mean(2 * bits - 1)))


def modelled(folder, vin, parameters):
    """Charge-balanced density of the model over the same window."""
    window = model.simulate(folder, f"model_{label(vin)}", parameters, window_start(), CYCLES,
                            dc=vin)
    return (charge_balanced(window["bits"], window["v1"][0], window["v1"][-1], parameters["C1"],
                            parameters["ID1"], PERIOD),
            float(np.mean(2 * window["bits"] - 1)))


def measure(argv):
    folder = Path(signoff_dir()) / "agreement"
    vddl = spice.supply("vddl")

    # Block runs for the model's parameters, beside the whole-circuit runs
    note("block runs and whole-circuit runs")
    with concurrent.futures.ThreadPoolExecutor(1 + JOBS) as pool:
        blocks = pool.submit(model.extract, folder / "blocks")
        parameters, _ = blocks.result()
        circuits = [pool.submit(transistors, folder, vin, vddl, parameters) for vin in INPUTS]
        measured = [job.result() for job in circuits]
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        predicted = list(pool.map(lambda vin: modelled(folder, vin, parameters), INPUTS))

    # Errors referred to the input, in % of the 0.8 Vpp full scale
    scale = parameters["ID1"] / parameters["GM1"] / (2 * VFS) * 100
    # The raw means of the bits are printed beside them; they differ by up to two decisions in
    # 128 from the charge left on the first integrator at the window's ends
    errors = []
    for vin, (circuit, circuit_raw), (estimate, estimate_raw) in zip(INPUTS, measured, predicted):
        name = label(vin)
        error = (estimate - circuit) * scale
        errors.append(error)
        figure(f"density_transistors_{name}", circuit)
        figure(f"density_model_{name}", estimate)
        figure(f"raw_density_transistors_{name}", circuit_raw)
        figure(f"raw_density_model_{name}", estimate_raw)
        figure(f"raw_error_pct_{name}", (estimate_raw - circuit_raw) * scale)
        figure(f"error_pct_{name}", error)
    figure("density_error_pct", max(abs(error) for error in errors))


if __name__ == "__main__":
    sys.exit(run(measure))
