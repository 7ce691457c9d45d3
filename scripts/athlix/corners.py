# Corner headers for recorded runs outside signoff

import os
import tomllib
from pathlib import Path

from athlix import MeasureError

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "athlix.limits.toml"
NETLISTS = ["athlix_gm_core", "athlix_gm_cmfb", "athlix_int1", "athlix_int2", "athlix_cmp",
            "athlix_dac", "athlix_lsdn", "athlix_bias", "athlix_gain", "athlix_dsm"]


def corners():
    """Return the corners of the locked limits file by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(name, seed=None):
    """Return model, temperature and supply lines for a corner, as signoff writes them; with a
    seed, the kit's mismatch models drawn with that seed."""
    table = corners()
    if name not in table:
        raise MeasureError(f"no corner {name}; the corners are {', '.join(table)}")
    corner = table[name]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    mismatch = "" if seed is None else "_mismatch"
    lines = [f".lib {models / 'cornerMOShv.lib'} mos_{process}{mismatch}",
             f".lib {models / 'cornerMOSlv.lib'} mos_{process}{mismatch}",
             f".lib {models / 'cornerRES.lib'} res_{corner.get('res', 'typ')}{mismatch}",
             f".lib {models / 'cornerCAP.lib'} cap_{corner.get('cap', 'typ')}{mismatch}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


def cells(replace=None):
    """Return every netlist of the project, with some cells' text replaced."""
    replace = replace or {}
    return "\n".join(replace.get(name) or (ROOT / "netlist" / f"{name}.spice").read_text()
                     for name in NETLISTS)
