#!/usr/bin/env python3
# Function bench: bitstream density of the whole modulator

import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import numpy as np

from athlix import spice
from athlix.cli import figure, note, run, signoff_dir
from athlix.density import bits_from_waveform, charge_balanced, error_pct_fs, output_delay
from athlix.loop import simulate
from athlix.modulator import JOBS, PERIOD, blocks, whole, window_start

INPUTS = [-0.4, 0.0, 0.4]
CYCLES = 128


def label(vin):
    return f"{'m' if vin < 0 else 'p'}{abs(vin) * 10:.0f}"


def run_input(folder, vin):
    """Run the whole modulator at one DC input."""
    inputs = f"vsp sp cmi {vin / 2}\nvsn sn cmi {-vin / 2}"
    return whole(folder, f"dsm_{label(vin)}", inputs, window_start() + CYCLES * PERIOD + 20e-9)


def density(waves, vin, figures, vddl, vdd):
    """Charge-balanced density, its error, and the swings against the ideal loop."""
    t = waves["time"]
    start = window_start()
    rising = start + PERIOD * np.arange(CYCLES + 1)
    falling = rising[:-1] + PERIOD / 2
    bits = bits_from_waveform(t, waves["v(dout)"], falling, vddl / 2)
    v1_start, v1_end = np.interp([rising[0], rising[-1]], t, waves["v1"])
    u = charge_balanced(bits, v1_start, v1_end, figures["c1"], figures["id1"], PERIOD)
    raw = float(np.mean(np.where(np.asarray(bits) > 0, 1.0, -1.0)))
    error = error_pct_fs(u, vin, figures["gm1"], figures["id1"])

    # Swings inside the window against the ideal loop with the same block figures
    inside = (t >= rising[0]) & (t <= rising[-1])
    peak1 = float(np.max(np.abs(waves["v1"][inside])))
    peak2 = float(np.max(np.abs(waves["v2"][inside])))
    _, ideal1, ideal2 = simulate(vin, figures["gm1"], figures["id1"], figures["c1"], figures["gm2"],
                                 figures["id2"], figures["c2"], PERIOD, 2 * CYCLES)
    ideal_peak1 = float(np.max(np.abs(ideal1[len(ideal1) // 2:])))
    ideal_peak2 = float(np.max(np.abs(ideal2[len(ideal2) // 2:])))
    # Clock edge to dout through the comparator, latch and down shifter
    delay, _ = output_delay(t, waves["v(clk)"], vdd / 2, waves["v(dout)"], vddl / 2, rising[0],
                            rising[-1])
    return {"u": u, "raw": raw, "error": error, "peak1": peak1, "peak2": peak2, "delay": delay,
            "ratio": max(peak1 / ideal_peak1, peak2 / ideal_peak2),
            "ideal1": ideal_peak1, "ideal2": ideal_peak2}


def measure(argv):
    folder = Path(signoff_dir()) / "function"
    vddl = spice.supply("vddl")
    vdd = spice.supply("vdd")

    # Block figures at this corner
    note("block runs")
    figures = blocks(folder)

    # Whole circuit at the three inputs
    note("whole-circuit runs")
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        waves = list(pool.map(lambda vin: run_input(folder, vin), INPUTS))
    results = [density(wave, vin, figures, vddl, vdd) for wave, vin in zip(waves, INPUTS)]

    # Figures
    figure("gm1_us", figures["gm1"] * 1e6)
    figure("id1_ua", figures["id1"] * 1e6)
    figure("c1_pf", figures["c1"] * 1e12)
    figure("gm2_us", figures["gm2"] * 1e6)
    figure("id2_ua", figures["id2"] * 1e6)
    figure("c2_pf", figures["c2"] * 1e12)
    figure("gain1", figures["gain1"])
    figure("gain2", figures["gain2"])
    for vin, result in zip(INPUTS, results):
        name = label(vin)
        figure(f"raw_density_{name}", result["raw"])
        figure(f"density_{name}", result["u"])
        figure(f"ideal_density_{name}", figures["gm1"] * vin / figures["id1"])
        figure(f"error_pct_{name}", result["error"])
        figure(f"v1_peak_{name}", result["peak1"])
        figure(f"v2_peak_{name}", result["peak2"])
        figure(f"v1_peak_ideal_{name}", result["ideal1"])
        figure(f"v2_peak_ideal_{name}", result["ideal2"])
    figure("swing_ratio", max(result["ratio"] for result in results))
    figure("dout_delay_ns", max(result["delay"] for result in results) * 1e9)
    figure("density_error_pct", max(abs(result["error"]) for result in results))


if __name__ == "__main__":
    sys.exit(run(measure))
