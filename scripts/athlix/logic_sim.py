# Icarus Verilog runs for the logic benches

import os
import re
import shutil
import subprocess
from pathlib import Path

from athlix import MeasureError
from athlix.cli import note

CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
_COUNT = re.compile(r"^\d+$")


class LogicSimError(MeasureError):
    """An Icarus run that failed or printed no count."""


def count(log, name):
    """Return the count that a run printed once as 'name = N'."""
    found = [line.partition(" = ")[2].strip() for line in log.splitlines()
             if line.startswith(f"{name} = ")]
    if len(found) != 1:
        raise LogicSimError(f"{name} is printed {len(found)} times, not once")
    if not _COUNT.match(found[0]):
        raise LogicSimError(f"{name} = {found[0]} is not a count")
    return int(found[0])


def tool(name):
    """Return the path of a program on the PATH."""
    path = shutil.which(name)
    if path is None:
        raise LogicSimError(f"{name} is not on the PATH")
    return path


def cell_models():
    """Return the kit's Verilog models of sg13g2_stdcell and its primitives."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicSimError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / name for name in CELL_MODELS]


def _execute(command, folder, name, minutes):
    """Run a command, keep its output in folder/name, and return it with the exit code."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise LogicSimError(f"{name}: ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (Path(folder) / name).write_text(log)
    return done.returncode, done.stdout, log


def compile_bench(folder, name, top, sources, minutes=5):
    """Compile the sources with iverilog into folder/name.vvp and return its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise LogicSimError(f"{name}: no such file: {', '.join(missing)}")
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    note(f"compiling {name}")
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image)]
    command += [str(Path(source).resolve()) for source in sources]
    code, _, log = _execute(command, folder, f"{name}.compile.log", minutes)
    if code != 0 or not image.is_file():
        found = [line for line in log.splitlines() if "error" in line.lower()]
        detail = "; ".join(found[:3]) or f"exit code {code}"
        raise LogicSimError(f"{name}: iverilog failed: {detail}; see {folder / name}.compile.log")
    return image


def simulate(folder, name, image, minutes=10):
    """Run a compiled bench with vvp and return what it printed on stdout."""
    folder = Path(folder)
    note(f"running {name}")
    code, stdout, log = _execute([tool("vvp"), "-n", str(image)], folder, f"{name}.log", minutes)
    if code != 0:
        found = [line for line in log.splitlines() if re.search(r"error|fatal", line, re.I)]
        detail = "; ".join(found[:3]) or f"exit code {code}"
        raise LogicSimError(f"{name}: vvp failed: {detail}; see {folder / name}.log")
    if "$finish called" not in log:
        raise LogicSimError(f"{name}: the bench did not reach its $finish; see {folder / name}.log")
    return stdout
