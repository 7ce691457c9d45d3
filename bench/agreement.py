#!/usr/bin/env python3
# Agreement bench: the model against the transistors on bitstream density

import argparse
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

# Known offsets, each a source in series with an inp: the transconductor's in the bench and in
# every first-integrator block run, the comparator's in a copy of athlix_dsm and in its block
# run; the model must take both with the signs of its equations
PLANTED_INPUTS = [0.1]
PLANTED_INPUT_OFFSET = 0.02
PLANTED_COMPARATOR_OFFSET = 0.01


def label(vin):
    return f"{'m' if vin < 0 else 'p'}{abs(vin) * 100:.0f}"


def transistors(folder, vin, offsets):
    """Run the whole circuit at one DC input."""
    inputs = f"vsp sp cmi {vin / 2}\nvsn sn cmi {-vin / 2}"
    return whole(folder, f"dsm_{label(vin)}", inputs, window_start() + CYCLES * PERIOD + 20e-9,
                 input_offset=offsets[0], comparator_offset=offsets[1])


def balance(waves, vddl, parameters):
    """Charge-balanced and raw density of the whole circuit over the window."""
    t = waves["time"]
    rising = window_start() + PERIOD * np.arange(CYCLES + 1)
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
    parser = argparse.ArgumentParser()
    parser.add_argument("--planted", action="store_true",
                        help="plant known input and comparator offsets in both")
    options = parser.parse_args(argv)
    folder = Path(signoff_dir()) / ("agreement_offsets" if options.planted else "agreement")
    vddl = spice.supply("vddl")
    inputs = PLANTED_INPUTS if options.planted else INPUTS
    offsets = (PLANTED_INPUT_OFFSET, PLANTED_COMPARATOR_OFFSET) if options.planted else (0.0, 0.0)

    # Block runs for the model's parameters, beside the whole-circuit runs
    note("block runs and whole-circuit runs")
    with concurrent.futures.ThreadPoolExecutor(1 + JOBS) as pool:
        blocks = pool.submit(model.extract, folder / "blocks", *offsets)
        circuits = [pool.submit(transistors, folder, vin, offsets) for vin in inputs]
        parameters, _ = blocks.result()
        waves = [job.result() for job in circuits]
    measured = [balance(wave, vddl, parameters) for wave in waves]
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        predicted = list(pool.map(lambda vin: modelled(folder, vin, parameters), inputs))
    figure("model_offset_mv", parameters["OFFSET"] * 1e3)
    figure("model_cmp_offset_mv", parameters["CMP_OFFSET"] * 1e3)

    # Errors referred to the input, in % of the 0.8 Vpp full scale
    scale = parameters["ID1"] / parameters["GM1"] / (2 * VFS) * 100
    # The raw means of the bits are printed beside them; they differ by up to two decisions in
    # 128 from the charge left on the first integrator at the window's ends
    errors = []
    for vin, (circuit, circuit_raw), (estimate, estimate_raw) in zip(inputs, measured, predicted):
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
    sys.exit(run(measure, sys.argv[1:]))
