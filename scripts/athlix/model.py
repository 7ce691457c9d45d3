# Real-number model: its parameters from block runs, and its runs in Icarus

import concurrent.futures
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from athlix import MeasureError, spice
from athlix.cli import note
from athlix.decks import INT1_WITH_INPUT, plant_input_offset
from athlix.modulator import PERIOD, dac_block, int1_block, int1_probe, int2_block, window_start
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
              "CMP_OFFSET", "NOISE_DENSITY", "FLICKER_CORNER", "ICLIP1", "V1_LIMIT", "V2_LIMIT"]


def harmonic_block(folder, input_offset=0.0):
    """Signed second- and third-order coefficients and the input offset of the first
    integrator, its differential output held at zero, from a 1 kHz tone.

    OFFSET is the source in series with the input that the model's equation takes,
    GM1 (vin + OFFSET): the output current at zero input over gm1.
    """
    # The tone has its own source: a DC sweep of a source that also carries a sine took its
    # first point at the sine's value, not the sweep's
    tone = f"vin d tone 0\nvtone tone 0 dc 0 sin(0 {TONE_AMPLITUDE} {TONE_HZ:g})"
    body = plant_input_offset(INT1_WITH_INPUT.replace("vin d 0 0", tone), input_offset) + """
vod outp outn 0
.control
set num_threads=1
option method=gear reltol=1e-4
op
{probes}
save i(vod)
dc vin -0.01 0.01 0.01
let gm = (i(vod)[2]-i(vod)[0])/0.02
let offset = i(vod)[1]/gm
print offset
tran 0.5u 3m 0 0.5u
let idiff = i(vod)
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata harmonic.dat idiff
.endc
"""
    log, _ = int1_probe(folder, "harmonic", body)
    held = spice.values(log, ["offset"])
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

    The differential output is held at zero, as for gm1, and a current-sensing source turns
    the differential output current into the node that .noise reads; the integrator's own
    common-mode loop sets its common mode.
    """
    body = INT1_WITH_INPUT.replace("vin d 0 0", "vin d 0 dc 0 ac 1") + """
vod outp outn 0
hsense sense 0 vod 1
.control
set num_threads=1
op
{probes}
noise v(sense) vin dec 10 10 100k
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
    int1_probe(folder, "noise", body)
    waves = read_wrdata(Path(folder) / "noise.dat")
    frequency = waves["frequency"] if "frequency" in waves else waves["time"]
    density, corner = fit_noise(frequency, waves["density"])

    # The .noise integral over the band, beside the fit's
    inside = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    measured = float(np.sqrt(np.trapezoid(waves["density"][inside] ** 2, frequency[inside])))
    return {"noise_density": density, "flicker_corner": corner, "noise_rms": measured,
            "noise_rms_fit": integrated_noise(density, corner)}


def plant_comparator_offset(text, volts):
    """Return the comparator-offset deck with a source of volts in series with the
    comparator's inp, so that it decides on v(inp) - v(inn) + volts."""
    if not volts:
        return text
    if text.count("xcmp inp inn ") != 1:
        raise MeasureError("the comparator deck has no single 'xcmp inp inn' line")
    return text.replace("xcmp inp inn ", f"vplant_comparator inpx inp {volts:.6g}\nxcmp inpx inn ")


def comparator_block(folder, comparator_offset=0.0):
    """Comparator offset: the input at which the first decision after enable turns, by
    bisection, with the second integrator's output impedance at its inputs.

    The bench finds the trip point Vt; the model decides sign(V2 + CMP_OFFSET), which trips
    at V2 = -CMP_OFFSET, so CMP_OFFSET = -Vt.
    """
    deck = (ROOT / "bench" / "cmp_offset.sp").read_text().splitlines()[1:]
    body = "\n".join(line for line in deck if line.strip().lower() != ".end")
    body = plant_comparator_offset(body, comparator_offset)
    figures = spice.values(spice.run(folder, "comparator", body), ["offset_mv"])
    return {"cmp_offset": -figures["offset_mv"] * 1e-3}


def limits_block(folder):
    """The core's clip current, and the differential swings at which the two integrators
    stop, from DC sweeps to 2 V and 1 V at their inputs."""
    clip = INT1_WITH_INPUT + """
vod outp outn 0
.control
set num_threads=1
option method=gear reltol=1e-4
dc vin -2 2 0.1
let iclip_low = i(vod)[0]
let iclip_high = i(vod)[40]
print iclip_low
print iclip_high
.endc
"""
    swing1 = INT1_WITH_INPUT + """
.control
set num_threads=1
option method=gear reltol=1e-4
dc vin -1 1 0.05
let v1 = v(outp)-v(outn)
let v1_low = v1[0]
let v1_high = v1[40]
print v1_low
print v1_high
.endc
"""
    swing2 = f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
iiref vdd iref dc 5u
ciref iref 0 1p
* pre held low, as after the wake-up pulse: a plain operating point can otherwise settle
* with pre half on and the bias lines off (seen at ff_hot)
vpre pre 0 0
xbias iref en vbn vbnc vbp vbpc vsqa vsqb vcm pre vdd 0 athlix_bias
vin d 0 0
esp inp vcm d 0 0.5
esn inn vcm d 0 -0.5
xint2 inp inn outp outn vcm vbn vbnc vbp vbpc pre en vdd 0 athlix_int2
.control
set num_threads=1
option method=gear reltol=1e-4
dc vin -1 1 0.05
let v2 = v(outp)-v(outn)
let v2_low = v2[0]
let v2_high = v2[40]
print v2_low
print v2_high
.endc
"""
    figures = spice.values(spice.run(folder, "limit_clip", clip), ["iclip_low", "iclip_high"])
    figures.update(spice.values(spice.run(folder, "limit_swing1", swing1),
                                ["v1_low", "v1_high"]))
    figures.update(spice.values(spice.run(folder, "limit_swing2", swing2),
                                ["v2_low", "v2_high"]))
    for name in ("iclip", "v1", "v2"):
        if not figures[f"{name}_high"] > 0 > figures[f"{name}_low"]:
            raise MeasureError(f"{name} limits {figures[name + '_low']:g} and "
                               f"{figures[name + '_high']:g} do not straddle zero")
    return {"iclip1": (figures["iclip_high"] - figures["iclip_low"]) / 2,
            "v1_limit": (figures["v1_high"] - figures["v1_low"]) / 2,
            "v2_limit": (figures["v2_high"] - figures["v2_low"]) / 2}


def extract(folder, input_offset=0.0, comparator_offset=0.0):
    """Run every block of the model at this corner and return its parameters.

    A planted input or comparator offset adds a source of that many volts in series with the
    transconductor's or the comparator's inp in every block run that sees it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    blocks = [lambda: int1_block(folder, input_offset), lambda: int2_block(folder),
              lambda: dac_block(folder), lambda: harmonic_block(folder, input_offset),
              lambda: noise_block(folder), lambda: comparator_block(folder, comparator_offset),
              lambda: limits_block(folder)]
    figures = {}
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        for result in pool.map(lambda block: block(), blocks):
            figures.update(result)
    parameters = {
        "GM1": figures["gm1"], "K2": figures["k2"], "K3": figures["k3"],
        "OFFSET": figures["offset"], "C1": figures["c1"], "GOUT1": figures["gout1"],
        "ID1": figures["id1"], "GM2": figures["gm2"], "C2": figures["c2"],
        "GOUT2": figures["gout2"], "ID2": figures["id2"], "CMP_OFFSET": figures["cmp_offset"],
        "NOISE_DENSITY": figures["noise_density"], "FLICKER_CORNER": figures["flicker_corner"],
        "ICLIP1": figures["iclip1"], "V1_LIMIT": figures["v1_limit"],
        "V2_LIMIT": figures["v2_limit"]}
    for name in ("GM1", "C1", "ID1", "GM2", "C2", "ID2", "GOUT1", "GOUT2", "ICLIP1", "V1_LIMIT",
                 "V2_LIMIT"):
        if not parameters[name] > 0:
            raise MeasureError(f"model parameter {name} = {parameters[name]:g} is not positive")
    return parameters, figures


def simulate(folder, name, parameters, start, cycles, dc=0.0, amplitude=0.0, frequency=0.0,
             seed=1, schedule=None):
    """Run the model in its testbench and return the window's edges, bits, V1 and V2, with
    one more edge, V1 and V2 at the window's end.

    A schedule, a list of (time in s, volts) points, drives the input piecewise-linearly in
    place of dc.
    """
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
    arguments = ["vvp", "-n", str(binary), f"+dc={dc:.10g}", f"+amplitude={amplitude:.10g}",
                 f"+frequency={frequency:.10g}", f"+start={start * 1e9:.6f}",
                 f"+cycles={int(cycles)}", f"+out={table}"]
    if schedule is not None:
        path = folder / f"{name}.schedule"
        path.write_text("".join(f"{time * 1e9:.6f} {volts:.9g}\n" for time, volts in schedule))
        arguments.append(f"+schedule={path}")
    note(f"running the model: {name}")
    _call(arguments, folder, f"{name}.log")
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
