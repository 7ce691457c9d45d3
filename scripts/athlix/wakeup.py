# Wake-up time

import argparse
import os
import sys
from dataclasses import dataclass, field

import numpy as np

from athlix import MeasureError
from athlix.cli import figure, note, run
from athlix.supply import integral_at
from athlix.waveform import check_trace, read_wrdata

# Columns whose names start with this are common-mode nodes, judged by their moving average
AVERAGED_PREFIX = "cm"


@dataclass(frozen=True)
class WakeUp:
    time_s: float
    last_node: str
    settled: bool
    node_times: dict = field(default_factory=dict)


def moving_average(t, y, period):
    """Return the centred one-period moving average of y at every time point that has a whole
    period around it, with those time points."""
    t, y = check_trace(t, y)
    inside = (t - period / 2 >= t[0]) & (t + period / 2 <= t[-1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"record of {t[-1] - t[0]:g} s is too short for a {period:g} s average")
    centre = t[inside]
    area = integral_at(t, y, centre + period / 2) - integral_at(t, y, centre - period / 2)
    return centre, area / period


def last_outside(t, y, final, tol, t_from):
    """Return the interpolated last instant after t_from at which y lies outside final +- tol,
    or t_from if it never does."""
    after = t >= t_from
    t, y = t[after], y[after]
    excess = np.abs(y - final) - tol
    outside = np.flatnonzero(excess > 0)
    if len(outside) == 0:
        return float(t_from)
    index = outside[-1]
    if index == len(t) - 1:
        return float(t[-1])

    # Interpolate where the excess falls through zero towards the next point
    fraction = excess[index] / (excess[index] - excess[index + 1])
    return float(t[index] + fraction * (t[index + 1] - t[index]))


def wakeup_time(t, nodes, t_en, period, averaged=(), final_periods=8, tol=0.01):
    """Return the time from t_en until every node stays within tol of its final value.

    A bias node is judged by its value, a node named in averaged by its centred one-period moving
    average. A node's final value is its mean over the last final_periods periods of the record.
    The wake-up is the interpolated last instant at which any node lies outside tol. A node still
    outside tol inside the final periods has not settled; the result then carries the record
    length from t_en and settled=False.
    """
    if not nodes:
        raise MeasureError("no nodes to judge")
    missing = [name for name in averaged if name not in nodes]
    if missing:
        raise MeasureError(f"averaged nodes missing from the record: {', '.join(missing)}")
    if final_periods < 1 or not tol > 0:
        raise MeasureError(f"need final_periods >= 1 and tol > 0, got {final_periods}, {tol:g}")
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError("a trace needs at least 2 points")
    if not period > 0:
        raise MeasureError(f"period {period:g} s is not positive")
    if t_en < t[0]:
        raise MeasureError(f"enable at {t_en:g} s is before the record starts at {t[0]:g} s")
    final_start = t[-1] - final_periods * period
    if final_start < t_en + period:
        raise MeasureError(
            f"record holds {(t[-1] - t_en) / period:.2f} periods after the enable,"
            f" {final_periods + 1} needed")

    # Find each node's last instant outside the band
    node_times = {}
    for name, values in nodes.items():
        t_node, y_node = check_trace(t, values)
        final = (integral_at(t_node, y_node, np.array([t_node[-1]]))[0]
                 - integral_at(t_node, y_node, np.array([final_start]))[0]) / (t_node[-1] - final_start)
        if name in averaged:
            t_node, y_node = moving_average(t_node, y_node, period)
        node_times[name] = last_outside(t_node, y_node, final, tol, t_en) - t_en

    # Take the node that settled last
    last_node = max(node_times, key=node_times.get)
    settled = node_times[last_node] + t_en < final_start
    time_s = node_times[last_node] if settled else float(t[-1] - t_en)
    return WakeUp(time_s=float(time_s), last_node=last_node, settled=bool(settled),
                  node_times=node_times)


def worst(results):
    """Return the slowest wake-up, counting one that never settled as the slowest."""
    results = list(results)
    if not results:
        raise MeasureError("no wake-up runs to compare")
    return max(results, key=lambda result: (not result.settled, result.time_s))


def read_env(path):
    """Read name = value lines, as a deck writes them with echo."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = float("nan")
        if not equals or not name.strip() or not np.isfinite(value):
            raise MeasureError(f"{path}:{number}: cannot parse '{line.strip()}'")
        values[name.strip()] = value
    return values


def measure_files(data_path, env_path, final_periods=8, tol=0.01):
    """Measure one wake-up run from its wrdata file and its env file."""
    env = read_env(env_path)
    for name in ("t_en", "period"):
        if name not in env:
            raise MeasureError(f"{env_path}: no {name} line")
    unknown = set(env) - {"t_en", "period", "t_end"}
    if unknown:
        raise MeasureError(f"{env_path}: unknown names {', '.join(sorted(unknown))}")
    columns = read_wrdata(data_path)
    names = list(columns)
    if len(names) < 2:
        raise MeasureError(f"{data_path}: no node columns")

    # Cut the record at t_end, where the deck ends this enable
    time = columns[names[0]]
    keep = np.ones(len(time), dtype=bool)
    if "t_end" in env:
        if not env["t_end"] > env["t_en"]:
            raise MeasureError(f"{env_path}: t_end is not after t_en")
        if env["t_end"] > time[-1] * (1 + 1e-9):
            raise MeasureError(f"{env_path}: t_end lies past the record")
        keep = time <= env["t_end"] * (1 + 1e-12)
    nodes = {name: columns[name][keep] for name in names[1:]}
    averaged = [name for name in nodes if name.lower().startswith(AVERAGED_PREFIX)]
    return wakeup_time(time[keep], nodes, env["t_en"], env["period"], averaged, final_periods, tol)


def _measure(argv):
    parser = argparse.ArgumentParser(description="Wake-up time from an enable.")
    parser.add_argument("file", help="wrdata file: time, then one column a node; cm* columns are averaged")
    parser.add_argument("env", help="file with t_en = and period = lines")
    parser.add_argument("--tol", type=float, default=0.01, help="tolerance in node units")
    arguments = parser.parse_args(argv)
    result = measure_files(arguments.file, arguments.env, tol=arguments.tol)
    note(f"last node: {result.last_node}, settled: {result.settled}")
    figure("wakeup_us", result.time_s * 1e6)


def main(argv=None):
    return run(_measure, argv)


if __name__ == "__main__":
    sys.exit(main())
