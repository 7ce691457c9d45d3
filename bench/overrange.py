#!/usr/bin/env python3
# Over-range bench: the whole modulator driven past full scale and back

import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import numpy as np

from athlix import MeasureError, model, spice
from athlix.cli import figure, note, run, signoff_dir
from athlix.density import bits_from_waveform, charge_balanced, decisions, error_pct_fs
from athlix.modulator import PERIOD, whole, window_start

# The overload onsets of the delivered core at ss_cold and tt (0.63 and 0.82 V) are levels too
LEVELS = [0.6, 0.63, 0.82, 1.0, 2.0]
RETURN = 0.2
LEVEL_CYCLES = 40
SKIP_CYCLES = 8
RETURN_CYCLES = 56
RECOVERED_AFTER = 24
RAMP = 50e-9
VFS = 0.4

# Hang guard for one ngspice attempt. A 255 us run at half the maximum step took 19 minutes on
# a quiet machine and runs longer beside the rest of sign-off.
ATTEMPT_MINUTES = 60


def schedule(sign):
    """Return (input, first cycle, cycles measured) for each level after the window start.

    The return level is measured over cycles 24 to 56 after the step, so the loop must have
    come back well within 64 cycles.
    """
    steps = [(sign * level, index * LEVEL_CYCLES + SKIP_CYCLES, LEVEL_CYCLES - SKIP_CYCLES)
             for index, level in enumerate(LEVELS)]
    steps.append((sign * RETURN, len(LEVELS) * LEVEL_CYCLES + RECOVERED_AFTER,
                  RETURN_CYCLES - RECOVERED_AFTER))
    return steps


def input_points(sign):
    """Return the differential input as (time, volts) points that step at the falling clock
    edges between levels."""
    start = window_start()
    levels = [sign * level for level in LEVELS] + [sign * RETURN]
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        change = start + (index * LEVEL_CYCLES - 0.5) * PERIOD
        points += [(change, levels[index - 1]), (change + RAMP, level)]
    return points


def input_sources(sign):
    """Return vsp and vsn as PWL sources of the input points."""
    points = input_points(sign)
    half = " ".join(f"{t:.9g} {v / 2:.6g}" for t, v in points)
    minus = " ".join(f"{t:.9g} {-v / 2:.6g}" for t, v in points)
    return f"vsp sp cmi pwl({half})\nvsn sn cmi pwl({minus})"


CYCLES = len(LEVELS) * LEVEL_CYCLES + RETURN_CYCLES


def stop_time():
    return window_start() + CYCLES * PERIOD + 20e-9


def readings(waves, sign, figures, vddl):
    """Return at every step the density that a long reading would give, referred to the input
    in % of full scale, beside the raw density of the window's bits.

    The reading is the charge-balanced density, held within +-1: while the loop integrates it
    resolves far less than one bit of the window, and in overload V1 rests clipped at both
    ends, so it equals the raw density of all ones.
    """
    t = waves["time"]
    start = window_start()
    scale = figures["id1"] / figures["gm1"] / (2 * VFS) * 100
    results = []
    for vin, first, count in schedule(sign):
        rising = start + PERIOD * (first + np.arange(count + 1))
        bits = bits_from_waveform(t, waves["v(dout)"], rising[:-1] + PERIOD / 2, vddl / 2)
        v1_start, v1_end = np.interp([rising[0], rising[-1]], t, waves["v1"])
        u = charge_balanced(bits, v1_start, v1_end, figures["c1"], figures["id1"], PERIOD)
        raw = float(np.mean(decisions(bits)))
        results.append({"vin": vin, "u": u, "raw": raw, "reading_pct": np.clip(u, -1, 1) * scale,
                        "raw_reading_pct": raw * scale})
    return results


def count_difference(model_bits, transistor_bits):
    """Return the largest difference, in decisions, between the running counts of ones of the
    model's and the transistors' bitstreams over the same cycles."""
    model_bits = np.asarray(model_bits)
    transistor_bits = np.asarray(transistor_bits)
    if model_bits.shape != transistor_bits.shape or model_bits.size == 0:
        raise MeasureError(f"bitstreams of {model_bits.size} and {transistor_bits.size} cycles")
    if not set(np.unique(np.concatenate([model_bits, transistor_bits]))) <= {0, 1}:
        raise MeasureError("a bit is neither 0 nor 1")
    return float(np.max(np.abs(np.cumsum(model_bits - transistor_bits))))


def all_bits(waves, vddl):
    """Return the transistors' bit of every cycle of the schedule."""
    rising = window_start() + PERIOD * np.arange(CYCLES)
    return bits_from_waveform(waves["time"], waves["v(dout)"], rising + PERIOD / 2, vddl / 2)


def foldback(results, sign):
    """Return the largest fall of the reading (in the input's direction) as the input grows."""
    ordered = sorted(results, key=lambda result: sign * result["vin"])
    falls = [sign * (low["reading_pct"] - high["reading_pct"])
             for low, high in zip(ordered, ordered[1:])]
    if not falls:
        raise MeasureError("fewer than two steps to compare")
    return max(falls)


def label(vin):
    return f"{'m' if vin < 0 else 'p'}{abs(vin) * 100:.0f}"


def measure(argv):
    folder = Path(signoff_dir()) / "overrange"
    vddl = spice.supply("vddl")

    # Both directions on transistors, one transient each, beside the model's block runs
    note("whole-circuit runs and the model's block runs")
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        runs = [pool.submit(whole, folder, f"over_{'p' if sign > 0 else 'm'}",
                            input_sources(sign), stop_time(), ATTEMPT_MINUTES)
                for sign in (1, -1)]
        parameters, extracted = pool.submit(model.extract, folder / "blocks").result()
        waves = [job.result() for job in runs]
    figures = {"gm1": parameters["GM1"], "id1": parameters["ID1"], "c1": parameters["C1"]}

    # The model on the same schedule, without its input noise
    quiet = dict(parameters, NOISE_DENSITY=0.0)
    differences = []
    for sign, wave in zip((1, -1), waves):
        window = model.simulate(folder, f"model_{'p' if sign > 0 else 'm'}", quiet,
                                window_start(), CYCLES, schedule=input_points(sign))
        difference = count_difference(window["bits"], all_bits(wave, vddl))
        figure(f"model_count_difference_{'p' if sign > 0 else 'm'}", difference)
        differences.append(difference)
    figure("model_count_difference", max(differences))
    figure("iclip1_ua", parameters["ICLIP1"] * 1e6)
    figure("v1_limit_v", parameters["V1_LIMIT"])
    figure("v2_limit_v", parameters["V2_LIMIT"])
    figure("cmc1_v", extracted["cmc1"])

    falls = []
    errors = []
    for sign, wave in zip((1, -1), waves):
        results = readings(wave, sign, figures, vddl)
        for result in results[:-1]:
            figure(f"reading_pct_{label(result['vin'])}", result["reading_pct"])
            figure(f"raw_reading_pct_{label(result['vin'])}", result["raw_reading_pct"])
        recovered = results[-1]
        error = error_pct_fs(recovered["u"], recovered["vin"], figures["gm1"], figures["id1"])
        figure(f"reading_pct_{label(recovered['vin'])}_after", recovered["reading_pct"])
        figure(f"recovery_error_pct_{label(recovered['vin'])}", error)
        falls.append(foldback(results, sign))
        errors.append(abs(error))
    figure("gm1_us", figures["gm1"] * 1e6)
    figure("id1_ua", figures["id1"] * 1e6)
    figure("largest_fall_pct", max(falls))
    figure("foldback_pct", max(0.0, max(falls)))
    figure("recovery_error_pct", max(errors))


if __name__ == "__main__":
    sys.exit(run(measure))
