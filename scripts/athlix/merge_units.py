# Merge parallel units of an extracted netlist

import argparse
import re
import sys
from pathlib import Path

from athlix import MeasureError
from athlix.cli import note, run

SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    """Return a SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if not match:
        raise MeasureError(f"'{text}' is not a number")
    return float(match[1]) * SCALE[match[2]]


def merge(text):
    """Return the subcircuit text with parallel MOS units summed and shorted dummies dropped.

    Units merge when model, width, length, gate and bulk agree and drain and source are the same
    pair of nets in either order; their widths, areas and perimeters add, and the count of units
    becomes the finger count, so the model still sees each unit's narrow width. A device whose
    terminals all sit on one net carries no current and is dropped.
    """
    lines = text.splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise MeasureError("no .subckt in the netlist")
    kept, groups, order = [], {}, []
    dropped = 0
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "Xx" or line.startswith("."):
            kept.append(line)
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = nodes.pop()
        if len(set(nodes)) == 1:
            dropped += 1
            continue
        if "mos" not in model:
            kept.append(line)
            continue
        if len(nodes) != 4:
            raise MeasureError(f"a MOS needs four nets: {line}")
        drain, gate, source, bulk = nodes
        for name in SUMMED + ("l",):
            if name in params:
                number(params[name])
        if "w" not in params or "l" not in params:
            raise MeasureError(f"a MOS needs w and l: {line}")
        if "ng" in params:
            raise MeasureError(f"a unit with fingers of its own cannot be merged: {line}")
        key = (model, params.get("w"), params.get("l"), gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": words[0], "nodes": nodes, "model": model, "params": params,
                           "units": 0}
            order.append(key)
            kept.append(key)
        else:
            group = groups[key]
            if group["nodes"][0] != drain:
                # This unit faces the other way: its drain is the group's source
                for first, second in (("as", "ad"), ("ps", "pd")):
                    if first in params and second in params:
                        params[first], params[second] = params[second], params[first]
            for name in SUMMED:
                if name in params:
                    total = number(group["params"][name]) + number(params[name])
                    group["params"][name] = f"{total:.6g}"
        groups[key]["units"] += 1
    out = []
    for item in kept:
        if isinstance(item, tuple):
            group = groups[item]
            if group["units"] > 1:
                group["params"]["ng"] = str(group["units"])
            params = " ".join(f"{k}={v}" for k, v in group["params"].items())
            out.append(f"{group['name']} {' '.join(group['nodes'])} {group['model']} {params}")
        else:
            out.append(item)
    merged = sum(group["units"] for group in groups.values()) - len(groups)
    return "\n".join(out) + "\n", merged, dropped


def drop_small_caps(text, minimum):
    """Return the netlist without capacitors under minimum farads and without the pieces of
    metal that only capacitors reach (those the extractor tied to ground through Rfloat), with
    the share of the capacitance kept."""
    lines = text.splitlines()
    floating = {line.split()[1] for line in lines if line.startswith("Rfloat")}
    total = kept = 0.0
    out = []
    for line in lines:
        if line.startswith("Rfloat"):
            continue
        if line[:1] in "Cc" and not line.startswith(("C ", "c ")):
            words = line.split()
            if len(words) != 4:
                raise MeasureError(f"a capacitor needs two nets and a value: {line}")
            value = number(words[3])
            total += value
            if value < minimum or words[1] in floating or words[2] in floating:
                continue
            kept += value
        out.append(line)
    if total <= 0:
        raise MeasureError("no parasitic capacitance in the netlist")
    return "\n".join(out) + "\n", kept / total


def _main(argv):
    parser = argparse.ArgumentParser(description="Merge parallel units of an extracted netlist.")
    parser.add_argument("source", help="extracted SPICE netlist")
    parser.add_argument("target", help="netlist to write")
    parser.add_argument("--min-cap", type=float, default=1e-15,
                        help="drop parasitic capacitors below this, in F")
    arguments = parser.parse_args(argv)
    source = Path(arguments.source)
    if not source.is_file():
        raise MeasureError(f"{source}: no such file")
    text, merged, dropped = merge(source.read_text())
    text, share = drop_small_caps(text, arguments.min_cap)
    header = (f"* Generated by scripts/athlix/merge_units.py from {source.name}: parallel units\n"
              f"* merged, shorted dummies dropped, parasitic capacitors under {arguments.min_cap:g} F\n"
              f"* and floating metal dropped; {share:.1%} of the capacitance kept\n")
    Path(arguments.target).write_text(header + text)
    note(f"wrote {arguments.target}: {merged} units merged, {dropped} dummies dropped,"
         f" {share:.1%} of the capacitance kept")


def main(argv=None):
    return run(_main, argv)


if __name__ == "__main__":
    sys.exit(main())
