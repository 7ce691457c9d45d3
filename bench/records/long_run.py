#!/usr/bin/env python3
# Long transistor run: the whole modulator with a -6 dBFS tone

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))

import numpy as np

from athlix import spice
from athlix.cli import figure, note, run, signoff_dir
from athlix.density import bits_from_waveform
from athlix.modulator import PERIOD, whole, window_start

CYCLES = 4096
TONE_BIN = 5
AMPLITUDE = 0.2


def tone_hz():
    """Return the coherent tone: TONE_BIN periods over the window."""
    return TONE_BIN / (CYCLES * PERIOD)


def measure(argv):
    folder = Path(signoff_dir()) / "long_run"
    vddl = spice.supply("vddl")
    start = window_start()

    # Run the tone on both inputs from time zero
    frequency = tone_hz()
    inputs = (f"vsp sp cmi sin(0 {AMPLITUDE / 2} {frequency})\n"
              f"vsn sn cmi sin(0 {-AMPLITUDE / 2} {frequency})")
    note(f"whole circuit, {CYCLES} cycles at {frequency:.3f} Hz")
    waves = whole(folder, "dsm_tone", inputs, start + CYCLES * PERIOD + 20e-9, minutes=540)

    # Sample the bits at the falling edges and V1, V2 at the rising edges
    t = waves["time"]
    rising = start + PERIOD * np.arange(CYCLES + 1)
    bits = bits_from_waveform(t, waves["v(dout)"], rising[:-1] + PERIOD / 2, vddl / 2)
    table = np.column_stack([rising[:-1], bits, np.interp(rising[:-1], t, waves["v1"]),
                             np.interp(rising[:-1], t, waves["v2"])])
    np.savetxt(folder / "bits.txt", table, fmt=["%.10e", "%d", "%.6e", "%.6e"],
               header="edge_s bit v1 v2")
    figure("tone_hz", frequency)
    figure("window_start_us", start * 1e6)
    figure("ones", float(np.sum(bits)))


if __name__ == "__main__":
    sys.exit(run(measure))
