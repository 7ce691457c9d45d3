#!/usr/bin/env python3
# Over-range bench: the whole modulator driven past full scale and back

import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import numpy as np

from athlix import MeasureError, spice
from athlix.cli import figure, note, run, signoff_dir
from athlix.density import bits_from_waveform, charge_balanced, decisions, error_pct_fs
from athlix.modulator import PERIOD, blocks, whole, window_start

LEVELS = [0.6, 1.0, 2.0]
RETURN = 0.2
LEVEL_CYCLES = 24
SKIP_CYCLES = 8
RETURN_CYCLES = 56
RECOVERED_AFTER = 24
RAMP = 50e-9
VFS = 0.4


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


def input_sources(sign):
    """Return vsp and vsn as PWL sources that step at the falling clock edges between levels."""
    start = window_start()
    levels = [sign * level for level in LEVELS] + [sign * RETURN]
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        change = start + (index * LEVEL_CYCLES - 0.5) * PERIOD
        points += [(change, levels[index - 1]), (change + RAMP, level)]
    half = " ".join(f"{t:.9g} {v / 2:.6g}" for t, v in points)
    minus = " ".join(f"{t:.9g} {-v / 2:.6g}" for t, v in points)
    return f"vsp sp cmi pwl({half})\nvsn sn cmi pwl({minus})"


def stop_time():
    return window_start() + (len(LEVELS) * LEVEL_CYCLES + RETURN_CYCLES) * PERIOD + 20e-9


def readings(waves, sign, figures, vddl):
    """Return at every step the bitstream's own density, as a decimator reads it, referred to
    the input in % of full scale, and the charge-balanced density.

    The charge-balanced density holds only while the first integrator integrates, so it judges
    the recovered loop alone; in overload V1 clips and only the bits tell.
    """
    t = waves["time"]
    start = window_start()
    results = []
    for vin, first, count in schedule(sign):
        rising = start + PERIOD * (first + np.arange(count + 1))
        bits = bits_from_waveform(t, waves["v(dout)"], rising[:-1] + PERIOD / 2, vddl / 2)
        v1_start, v1_end = np.interp([rising[0], rising[-1]], t, waves["v1"])
        u = charge_balanced(bits, v1_start, v1_end, figures["c1"], figures["id1"], PERIOD)
        raw = float(np.mean(decisions(bits)))
        reading = raw * figures["id1"] / figures["gm1"] / (2 * VFS) * 100
        results.append({"vin": vin, "u": u, "raw": raw, "reading_pct": reading})
    return results


def foldback(results, sign):
    """Return the largest fall of the reading (in the input's direction) as the input grows."""
    ordered = sorted(results, key=lambda result: sign * result["vin"])
    falls = [sign * (low["reading_pct"] - high["reading_pct"])
             for low, high in zip(ordered, ordered[1:])]
    if not falls:
        raise MeasureError("fewer than two steps to compare")
    return max(falls)


def label(vin):
    return f"{'m' if vin < 0 else 'p'}{abs(vin) * 10:.0f}"


def measure(argv):
    folder = Path(signoff_dir()) / "overrange"
    vddl = spice.supply("vddl")

    # Block figures at this corner
    note("block runs")
    figures = blocks(folder)

    # Both directions, one transient each
    note("whole-circuit runs")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        waves = list(pool.map(lambda sign: whole(folder, f"over_{'p' if sign > 0 else 'm'}",
                                                 input_sources(sign), stop_time()), (1, -1)))

    falls = []
    errors = []
    for sign, wave in zip((1, -1), waves):
        results = readings(wave, sign, figures, vddl)
        for result in results[:-1]:
            figure(f"reading_pct_{label(result['vin'])}", result["reading_pct"])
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
