# Common-mode state of the first integrator in its block runs: cmc and the saturation margins

import re

from athlix import MeasureError

CELL = "athlix_gm_core"

# Sinks and cascodes of the core: label, gate net, the two channel nets, device model
DEVICES = [
    ("output_cascode_p", "vbpc", {"sp", "outp"}, "pmos"),
    ("output_cascode_n", "vbpc", {"sn", "outn"}, "pmos"),
    ("sink_cascode_p", "bc", {"outp", "fp"}, "nmos"),
    ("sink_cascode_n", "bc", {"outn", "fn"}, "nmos"),
    ("fixed_sink_p", "bs", {"fp", "dp"}, "nmos"),
    ("fixed_sink_n", "bs", {"fn", "dn"}, "nmos"),
    ("trimmed_sink_p", "cmc", {"fp", "dqp"}, "nmos"),
    ("trimmed_sink_n", "cmc", {"fn", "dqn"}, "nmos"),
]

# The loop holds its outputs only while cmc keeps the trimmed sinks conducting and below
# the fixed sinks' share, and every sink and cascode keeps Vds above Vdsat
CMC_RANGE = (0.6, 2.0)
MARGIN_MIN = 0.05


def instances(netlist, cell=CELL):
    """Return each device's instance names in the cell's subcircuit, found by its nets, so
    that the schematic and Magic's extraction are read alike."""
    body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if body is None:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    lines = re.sub(r"\n\+", " ", body[1]).splitlines()
    found = {label: [] for label, *_ in DEVICES}
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        drain, gate, source, model = words[1].lower(), words[2].lower(), words[3].lower(), \
            words[5].lower()
        for label, want_gate, channel, kind in DEVICES:
            if model == f"sg13_hv_{kind}" and gate == want_gate and {drain, source} == channel:
                found[label].append(words[0].lower())
    missing = [label for label, names in found.items() if not names]
    if missing:
        raise MeasureError(f"{cell}: no device for {', '.join(missing)}")
    return found


def probes(netlist, path, cmc=None):
    """Return control lines that print cmc_v (the node cmc, unless None) and the margin,
    |Vds| - |Vdsat|, of every instance of each device of the core at the instance path (for
    example xint1.xcore), and the names they print."""
    lines = [f"let cmc_v = v({cmc})", "print cmc_v"] if cmc else []
    printed = ["cmc_v"]
    kinds = {label: kind for label, _, _, kind in DEVICES}
    for label, found in instances(netlist).items():
        for index, name in enumerate(found):
            device = f"@n.{path}.{name}.nsg13_hv_{kinds[label]}"
            figure = f"margin_{label}_{index}"
            lines += [f"let {figure} = abs({device}[vds])-abs({device}[vdss])",
                      f"print {figure}"]
            printed.append(figure)
    return "\n".join(lines) + "\n", printed


def check(values):
    """Return cmc and the least margin with its device from the printed figures; fail when
    cmc or any margin is out of range, or a device has no figure."""
    if "cmc_v" not in values:
        raise MeasureError("no figure for cmc_v")
    margins = {}
    for name, value in values.items():
        if name.startswith("margin_"):
            label = name[len("margin_"):].rsplit("_", 1)[0]
            margins[label] = min(value, margins.get(label, value))
    missing = [label for label, *_ in DEVICES if label not in margins]
    if missing:
        raise MeasureError(f"no margin for {', '.join(missing)}")
    cmc = values["cmc_v"]
    worst = min(margins, key=margins.get)
    problems = []
    if not CMC_RANGE[0] <= cmc <= CMC_RANGE[1]:
        problems.append(f"cmc = {cmc:.3f} V outside {CMC_RANGE[0]} to {CMC_RANGE[1]} V")
    problems += [f"{label} margin {margin:.3f} V under {MARGIN_MIN} V"
                 for label, margin in margins.items() if not margin >= MARGIN_MIN]
    if problems:
        raise MeasureError("first integrator's common-mode loop out of range: "
                           + "; ".join(problems))
    return {"cmc_v": cmc, "least_margin_v": margins[worst], "least_margin_device": worst}
