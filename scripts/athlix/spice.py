# ngspice runs for command benches

import os
import re
import subprocess
from pathlib import Path

from athlix import MeasureError
from athlix.cli import note

ROOT = Path(__file__).resolve().parents[2]
LEVELS = ["athlix_int1", "athlix_dsm"]

_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|"
    r"Too (few|many) parameters for subcircuit", re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_GEAR = re.compile(r"\bmethod=gear\b", re.I)


class SimulationError(MeasureError):
    """An ngspice run that failed or gave no figure."""


def corner():
    """Return the corner name of this run; signoff sets it."""
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise SimulationError("SIGNOFF_CORNER is not set: run through signoff run or signoff sim")
    return name


def header():
    """Return the models, temperature and supplies that signoff gives this run."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not Path(path).is_file():
        raise SimulationError("SIGNOFF_HEADER does not name a file")
    return Path(path).read_text()


def cells():
    """Return the leaf cells from signoff and the levels above them from netlist/."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise SimulationError("SIGNOFF_NETLIST does not name a file")
    text = Path(path).read_text()
    for level in LEVELS:
        text += "\n" + (ROOT / "netlist" / f"{level}.spice").read_text()
    return text


def supply(name):
    """Return a corner supply (vdd, vddl) as a float."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def environment(folder):
    """Return the environment for ngspice, with a start-up file that loads the kit's models."""
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        kit = Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        lines += [f"osdi {path}" for path in sorted(kit.glob("*.osdi"))]
        (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    env["PDK"] = "ihp-sg13g2"
    return env


def run(folder, name, body, minutes=30, models=None, netlist=None):
    """Run a deck body (no models, cells or .end) in folder and return its log.

    Under signoff the models and cells come from it; a recorded run passes its own.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    models = header() if models is None else models
    netlist = cells() if netlist is None else netlist
    # Repeat the corner's parameters after the body, as signoff does, so they win over the deck's
    overrides = "\n".join(line for line in models.splitlines() if line.startswith(".param"))
    deck.write_text(f"* {name}\n{models}\n{netlist}\n{body}\n{overrides}\n.end\n")
    note(f"running {name}")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, env=environment(folder), timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = [line.strip() for line in log.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or found:
        detail = "; ".join(found[:3]) or f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed: {detail}; see {folder / (name + '.log')}")
    return log


def with_trap(body):
    """Return the body with trapezoidal integration in place of gear on its one option line."""
    found = _GEAR.findall(body)
    if len(found) != 1:
        raise MeasureError(f"the deck sets method=gear {len(found)} times, not once")
    return _GEAR.sub("method=trap", body)


_TRAN = re.compile(r"^(tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(\s*)$", re.M | re.I)


def with_half_step(body):
    """Return the body with the maximum time step of its one tran line halved."""
    found = _TRAN.findall(body)
    if len(found) != 1:
        raise MeasureError(f"the deck has {len(found)} tran lines with a maximum step, not one")
    step = found[0][1]
    value = float(re.sub(r"([0-9.eE+-]+)([a-zA-Z]*)", lambda match: str(
        float(match[1]) * {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12}[match[2].lower()]), step))
    return _TRAN.sub(lambda match: f"{match[1]}{value / 2:.6g}{match[3]}", body)


def run_gear_then_trap(folder, name, body, minutes=30, netlist=None):
    """Run a whole-circuit body with gear, and if ngspice stops it on 'timestep too small' (a
    NaN at a sharp clock or pre edge, see the design notes) once more with the trapezoidal rule,
    then once with gear at half the maximum step."""
    attempts = [("gear", body), ("the trapezoidal rule", with_trap(body)),
                ("gear at half the maximum step", with_half_step(body))]
    for index, (method, text) in enumerate(attempts):
        try:
            return run(folder, name, text, minutes, netlist=netlist)
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or index == len(attempts) - 1:
                raise

        # Keep each stopped run's log; every figure comes from the run that finished
        kept = f"{name}.{['gear', 'trap'][index]}.log"
        note(f"{name}: {method} stopped before the end ({kept}); running again with "
             f"{attempts[index + 1][0]}")
        (Path(folder) / f"{name}.log").rename(Path(folder) / kept)


def all_values(log):
    """Return every figure printed as 'name = number' in a log, in the order printed."""
    return values(log, [])


def values(log, names):
    """Return the figures printed as 'name = number' in a log; each named one must be there,
    and with no names, every figure found."""
    found = {}
    for line in log.splitlines():
        match = _VALUE.match(line)
        if match:
            # AC results print as real,imaginary; keep the real part of a real value
            text, _, imaginary = match[2].partition(",")
            try:
                value = float(text)
                if imaginary and float(imaginary) != 0:
                    continue
            except ValueError:
                continue
            found[match[1].lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no figure for {', '.join(missing)} in the log")
    return {name: found[name] for name in names} if names else found
