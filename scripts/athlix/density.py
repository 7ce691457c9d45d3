# Bitstream density

import argparse
import sys

import numpy as np

from athlix import MeasureError
from athlix.cli import figure, note, run
from athlix.waveform import check_trace, crossings, read_columns

# Half the 0.8 Vpp differential full scale
VFS = 0.4


def decisions(bits):
    """Return the bits as +1/-1 decisions; 0/1 and -1/+1 are both accepted."""
    values = np.asarray(bits, dtype=float).ravel()
    if len(values) == 0:
        raise MeasureError("no bits in the window")
    levels = set(np.unique(values).tolist())
    if not (levels <= {0.0, 1.0} or levels <= {-1.0, 1.0}):
        raise MeasureError(f"bits must be 0/1 or -1/+1, found {sorted(levels)}")
    return np.where(values > 0, 1.0, -1.0)


def charge_balanced(bits, v1_start, v1_end, c1, id1, period):
    """Return the density corrected by the charge left on the first integrator.

    The loop obeys C1 dV1/dt = gm1 Vin - Id1 D, so over N periods
    mean(D) + C1 (V1_end - V1_start) / (N Id1 T) equals gm1 Vin / Id1.
    """
    decision = decisions(bits)
    if not (c1 > 0 and id1 > 0 and period > 0):
        raise MeasureError(f"need c1, id1 and period > 0, got {c1:g}, {id1:g}, {period:g}")
    if not (np.isfinite(v1_start) and np.isfinite(v1_end)):
        raise MeasureError("first integrator voltage is not finite")
    count = len(decision)
    return float(np.mean(decision) + (v1_end - v1_start) * c1 / (count * id1 * period))


def error_pct_fs(u_measured, vin, gm1, id1, vfs=VFS):
    """Return the density error referred to the input, in % of the 2*vfs full scale."""
    if not (gm1 > 0 and id1 > 0 and vfs > 0):
        raise MeasureError(f"need gm1, id1 and vfs > 0, got {gm1:g}, {id1:g}, {vfs:g}")
    u_ideal = gm1 * vin / id1
    return float((u_measured - u_ideal) * id1 / gm1 / (2 * vfs) * 100)


def worst_error(errors):
    """Return the error of largest magnitude, with its sign."""
    errors = [float(error) for error in errors]
    if not errors:
        raise MeasureError("no errors to compare")
    if not all(np.isfinite(errors)):
        raise MeasureError("an error is not finite")
    return max(errors, key=abs)


def output_delay(t, clock, clock_threshold, dout, dout_threshold, start, stop):
    """Return the longest delay from a rising clock edge to the change of dout that it makes,
    over the edges between start and stop, and the number of changes seen.

    dout may change only once a period, after the edge that decides it; a change with no
    rising edge before it in the same period fails.
    """
    rises = crossings(t, clock, clock_threshold, rising=True)
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 2:
        raise MeasureError(f"fewer than two rising clock edges between {start:g} and {stop:g} s")
    changes = np.sort(np.concatenate([crossings(t, dout, dout_threshold, rising=True),
                                      crossings(t, dout, dout_threshold, rising=False)]))
    changes = changes[(changes >= rises[0]) & (changes <= rises[-1])]
    if len(changes) == 0:
        raise MeasureError("dout never changes between the clock edges")
    owner = np.searchsorted(rises, changes, side="right") - 1
    if len(np.unique(owner)) != len(owner):
        raise MeasureError("dout changes more than once in a clock period")
    return float(np.max(changes - rises[owner])), len(changes)


def bits_from_waveform(t, dout, edges, threshold):
    """Sample a digital waveform at the given times into 0/1 bits.

    A sample within 5% of the waveform's swing from the threshold is undecided
    and fails.
    """
    t, dout = check_trace(t, dout)
    edges = np.asarray(edges, dtype=float)
    if len(edges) == 0:
        raise MeasureError("no sampling edges")
    if edges.min() < t[0] or edges.max() > t[-1]:
        raise MeasureError(f"sampling edges leave the record [{t[0]:g}, {t[-1]:g}] s")
    samples = np.interp(edges, t, dout)
    margin = 0.05 * (dout.max() - dout.min())
    undecided = np.flatnonzero(np.abs(samples - threshold) <= margin)
    if len(undecided):
        first = undecided[0]
        raise MeasureError(
            f"output is undecided at {edges[first]:g} s: {samples[first]:g} against"
            f" threshold {threshold:g}")
    return (samples > threshold).astype(int)


def _measure(argv):
    parser = argparse.ArgumentParser(description="Charge-balanced density of the bitstream.")
    parser.add_argument("file", help="wrdata file: time, clock, output, first integrator voltage")
    parser.add_argument("--start", type=float, required=True, help="window start in s")
    parser.add_argument("--cycles", type=int, default=128, help="clock periods in the window")
    parser.add_argument("--period", type=float, default=976.5625e-9, help="clock period in s")
    parser.add_argument("--threshold", type=float, default=1.65, help="logic threshold in V")
    parser.add_argument("--c1", type=float, required=True, help="first integrator capacitance in F")
    parser.add_argument("--id1", type=float, required=True, help="first DAC current in A")
    parser.add_argument("--gm1", type=float, help="input transconductance in S")
    parser.add_argument("--vin", type=float, help="differential input in V")
    arguments = parser.parse_args(argv)
    names, data = read_columns(arguments.file)
    if len(names) != 4:
        raise MeasureError(f"{arguments.file}: expected time, clock, output and V1 columns")
    t, clock, dout, v1 = data.T

    # Sample at the falling edges inside the window
    end = arguments.start + arguments.cycles * arguments.period
    if arguments.start < t[0] or end > t[-1]:
        raise MeasureError(f"window [{arguments.start:g}, {end:g}] s leaves the record")
    edges = crossings(t, clock, arguments.threshold, rising=False)
    edges = edges[(edges >= arguments.start) & (edges < end)]
    if len(edges) != arguments.cycles:
        raise MeasureError(f"{len(edges)} falling clock edges in the window, {arguments.cycles} expected")
    bits = bits_from_waveform(t, dout, edges, arguments.threshold)

    # Correct by the first integrator's charge
    v1_start, v1_end = np.interp([arguments.start, end], t, v1)
    density = charge_balanced(bits, v1_start, v1_end, arguments.c1, arguments.id1, arguments.period)
    note(f"raw density {np.mean(decisions(bits)):.6f}")
    figure("density", density)
    if arguments.gm1 is not None and arguments.vin is not None:
        figure("density_error_pct", error_pct_fs(density, arguments.vin, arguments.gm1, arguments.id1))


def main(argv=None):
    return run(_measure, argv)


if __name__ == "__main__":
    sys.exit(main())
