#!/usr/bin/env python3
# Datasheet plots from the recorded runs in doc/records

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "doc" / "records"
PLOTS = ROOT / "doc" / "plots"
SIZE = (6.0, 3.6)


def read(name):
    """Read a record's CSV, skipping its comment header."""
    path = RECORDS / f"{name}.csv"
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        raise SystemExit(f"error: {path} holds no rows")
    return rows


def column(rows, name):
    return [float(row[name]) for row in rows]


def save(figure, name):
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / f"{name}.png"
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}", file=sys.stderr)


def spectrum():
    rows = read("spectrum_ff_hot")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(column(rows, "frequency_hz"), column(rows, "power_dbfs"), linewidth=0.6)
    axes.axvline(4e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("bin power (dBFS of the bitstream)")
    axes.set_title("Output spectrum, -6 dBFS at 1047 Hz, ff_hot (model)")
    axes.set_ylim(-160, 0)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, "spectrum_ff_hot")


def sndr_level():
    rows = read("sndr_level")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(column(rows, "level_dbfs"), column(rows, "sndr_db"), marker="o")
    axes.axhline(48, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR over 4 kHz (dB)")
    axes.set_title("SNDR against input level, ff_hot (model)")
    axes.grid(True, linewidth=0.3)
    save(figure, "sndr_level")


def transfer():
    rows = read("transfer")
    figure, axes = plt.subplots(figsize=SIZE)
    vin = column(rows, "vin_v")
    for corner in ("tt", "ss_cold", "ff_hot"):
        axes.plot(vin, column(rows, f"idiff_ua_{corner}"), label=corner)
    for edge in (-0.4, 0.4):
        axes.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("output current (uA)")
    axes.set_title("Transconductor DC transfer (schematic)")
    axes.legend()
    axes.grid(True, linewidth=0.3)
    save(figure, "transfer")


def wakeup():
    rows = read("wakeup_ff_hot")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(column(rows, "time_us"), column(rows, "deviation_mv"))
    for edge in (-10, 10):
        axes.axhline(edge, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time from en (us)")
    axes.set_ylabel("distance from final value (mV)")
    axes.set_ylim(-100, 60)
    axes.set_title("Wake-up of the slowest node, ff_hot (transistors)")
    axes.grid(True, linewidth=0.3)
    save(figure, "wakeup_ff_hot")


def main():
    for plot in (spectrum, sndr_level, transfer, wakeup):
        print(f"plotting {plot.__name__}", file=sys.stderr)
        plot()


if __name__ == "__main__":
    sys.exit(main())
