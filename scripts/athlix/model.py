# Real-number model: its parameters from block runs, and its runs in Icarus

import concurrent.futures
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from athlix import MeasureError, spice
from athlix.cli import note
from athlix.decks import INT1_WITH_INPUT
from athlix.modulator import PERIOD, dac_block, int1_block, int2_block, window_start
from athlix.sndr import sndr
from athlix.spectrum import polynomial
from athlix.waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model" / "athlix_dsm_model.sv"
TESTBENCH = ROOT / "bench" / "model_tb.sv"
JOBS = int(os.environ.get("ATHLIX_JOBS", "3"))

# The hd3 bench's tone: 0.4 Vpp differential at 1 kHz, two periods analysed after one
TONE_HZ = 1e3
TONE_AMPLITUDE = 0.2
NOISE_BAND = (10.0, 4e3)

# SNDR record: a coherent tone at bin 67 of 2^16 cycles (1046.9 Hz), after 1024 cycles of settling
RECORD_CYCLES = 65536
SETTLE_CYCLES = 1024
TONE_BIN = 67
BAND = 4e3

# Parameters of the model, in the order printed
PARAMETERS = ["GM1", "K2", "K3", "OFFSET", "C1", "GOUT1", "ID1", "GM2", "C2", "GOUT2", "ID2",
              "CMP_OFFSET", "NOISE_DENSITY", "FLICKER_CORNER"]


def harmonic_block(folder):
    """Signed second- and third-order coefficients and the input offset of the first
    integrator, outputs held at vcm, from a 1 kHz tone."""
    body = INT1_WITH_INPUT.replace("vin d 0 0", f"vin d 0 dc 0 sin(0 {TONE_AMPLITUDE} {TONE_HZ})") \
        + """
ecm cmx 0 vcm 0 1
vop outp cmx 0
von outn cmx 0
.control
set num_threads=1
option method=gear reltol=1e-4
save i(vop) i(von)
dc vin -0.01 0.01 0.01
let idc = (i(vop)-i(von))/2
let gm = (idc[2]-idc[0])/0.02
let offset = -idc[1]/gm
print offset
tran 0.5u 3m 0 0.5u
let idiff = (i(vop)-i(von))/2
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata harmonic.dat idiff
.endc
"""
    held = spice.values(spice.run(folder, "harmonic", body), ["offset"])
    waves = read_wrdata(Path(folder) / "harmonic.dat")
    a1, a2, a3 = polynomial(waves["time"], list(waves.values())[1], TONE_HZ, 2, TONE_AMPLITUDE)
    return {"offset": held["offset"], "k2": a2 / a1, "k3": a3 / a1}


def fit_noise(frequency, density):
    """Fit S(f) = S0 (1 + fc / f) to a density in V/sqrt(Hz); return sqrt(S0) and fc.

    The fit weighs every point by its own size, so each decade counts alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(frequency) < 4 or len(frequency) != len(power):
        raise MeasureError("the noise fit needs at least four points of frequency and density")
    if not (np.all(np.isfinite(power)) and np.all(power > 0) and np.all(frequency > 0)):
        raise MeasureError("a noise density is not a positive number")
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)
    if not white > 0:
        raise MeasureError(f"the noise fit gives no white floor ({white:g} V2/Hz)")
    return float(np.sqrt(white)), float(max(flicker, 0.0) / white)


def integrated_noise(density, corner, band=NOISE_BAND):
    """Return the rms of S0 (1 + fc / f) over the band."""
    low, high = band
    return float(density * np.sqrt((high - low) + corner * np.log(high / low)))


def noise_block(folder):
    """Input noise of the first integrator: .noise, then the white and flicker fit.

    The outputs are held at vcm, as for gm1, and current-sensing sources turn the differential
    output current into the node pair that .noise reads; an integrator left open runs to a
    rail on its own offset at some corners, where its gain, and so the input-referred noise,
    means nothing.
    """
    body = INT1_WITH_INPUT.replace("vin d 0 0", "vin d 0 dc 0 ac 1") + """
ecm cmx 0 vcm 0 1
vop outp cmx 0
von outn cmx 0
hop sensep 0 vop 0.5
hon sensen 0 von 0.5
.control
set num_threads=1
noise v(sensep,sensen) vin dec 10 10 100k
setplot noise1
let density = inoise_spectrum
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata noise.dat density
setplot noise2
print inoise_total
.endc
"""
    spice.run(folder, "noise", body)
    waves = read_wrdata(Path(folder) / "noise.dat")
    frequency = waves["frequency"] if "frequency" in waves else waves["time"]
    density, corner = fit_noise(frequency, waves["density"])

    # The .noise integral over the band, beside the fit's
    inside = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    measured = float(np.sqrt(np.trapezoid(waves["density"][inside] ** 2, frequency[inside])))
    return {"noise_density": density, "flicker_corner": corner, "noise_rms": measured,
            "noise_rms_fit": integrated_noise(density, corner)}


def comparator_block(folder):
    """Comparator offset: the input at which the first decision after enable turns, by
    bisection, with the second integrator's output impedance at its inputs."""
    deck = (ROOT / "bench" / "cmp_offset.sp").read_text().splitlines()[1:]
    body = "\n".join(line for line in deck if line.strip().lower() != ".end")
    figures = spice.values(spice.run(folder, "comparator", body), ["offset_mv"])
    return {"cmp_offset": figures["offset_mv"] * 1e-3}


def extract(folder):
    """Run every block of the model at this corner and return its parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    blocks = [int1_block, int2_block, dac_block, harmonic_block, noise_block, comparator_block]
    figures = {}
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        for result in pool.map(lambda block: block(folder), blocks):
            figures.update(result)
    parameters = {
        "GM1": figures["gm1"], "K2": figures["k2"], "K3": figures["k3"],
        "OFFSET": figures["offset"], "C1": figures["c1"], "GOUT1": figures["gout1"],
        "ID1": figures["id1"], "GM2": figures["gm2"], "C2": figures["c2"],
        "GOUT2": figures["gout2"], "ID2": figures["id2"], "CMP_OFFSET": figures["cmp_offset"],
        "NOISE_DENSITY": figures["noise_density"], "FLICKER_CORNER": figures["flicker_corner"]}
    for name in ("GM1", "C1", "ID1", "GM2", "C2", "ID2", "GOUT1", "GOUT2"):
        if not parameters[name] > 0:
            raise MeasureError(f"model parameter {name} = {parameters[name]:g} is not positive")
    return parameters, figures


def simulate(folder, name, parameters, start, cycles, dc=0.0, amplitude=0.0, frequency=0.0,
             seed=1):
    """Run the model in its testbench and return the window's edges, bits, V1 and V2, with
    one more edge, V1 and V2 at the window's end."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on the PATH")
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"model parameters missing: {', '.join(missing)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Compile with this run's parameters
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "athlix_model_tb"]
    command += [f"-Pathlix_model_tb.{key}={parameters[key]:.10g}" for key in PARAMETERS]
    command += [f"-Pathlix_model_tb.SEED={int(seed)}", str(TESTBENCH), str(MODEL)]
    _call(command, folder, f"{name}.compile.log")

    # Run it
    table = folder / f"{name}.txt"
    note(f"running the model: {name}")
    _call(["vvp", "-n", str(binary), f"+dc={dc:.10g}", f"+amplitude={amplitude:.10g}",
           f"+frequency={frequency:.10g}", f"+start={start * 1e9:.6f}", f"+cycles={int(cycles)}",
           f"+out={table}"], folder, f"{name}.log")
    return read_window(table, cycles)


def _call(command, folder, log_name):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (Path(folder) / log_name).write_text(log)
    if done.returncode != 0 or "error" in log.lower() or "fatal" in log.lower():
        raise MeasureError(f"{command[0]} failed; see {Path(folder) / log_name}")


def read_window(path, cycles):
    """Read the testbench's table: edge (ns), bit, V1, V2 a line, and the '# end' line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    end = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if words[:2] == ["#", "end"] and len(words) == 5:
                end = [float(word) for word in words[2:]]
            elif len(words) == 4:
                rows.append([float(word) for word in words])
            else:
                raise ValueError(line)
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read '{line}'") from None
    if len(rows) != cycles or end is None:
        raise MeasureError(f"{path}: {len(rows)} cycles and {'an' if end else 'no'} end line,"
                           f" {cycles} cycles expected")
    table = np.array(rows)
    if not set(np.unique(table[:, 1]).tolist()) <= {0.0, 1.0}:
        raise MeasureError(f"{path}: a bit is neither 0 nor 1")
    return {"edge": np.append(table[:, 0], end[0]) * 1e-9, "bits": table[:, 1].astype(int),
            "v1": np.append(table[:, 2], end[1]), "v2": np.append(table[:, 3], end[2])}


def tone_sndr(folder, name, parameters, amplitude):
    """Run the model with the SNDR record's tone at a peak differential amplitude and return
    its spectrum."""
    frequency = TONE_BIN / (RECORD_CYCLES * PERIOD)
    window = simulate(folder, name, parameters, window_start() + SETTLE_CYCLES * PERIOD,
                      RECORD_CYCLES, amplitude=amplitude, frequency=frequency)
    return sndr(2 * window["bits"] - 1, 1 / PERIOD, BAND, TONE_BIN)
