# Whole-modulator decks and block figures for command benches

import concurrent.futures
import math
import os
from pathlib import Path

from athlix import MeasureError, headroom, spice
from athlix.decks import INT1_WITH_INPUT, plant_input_offset
from athlix.waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 976.5625e-9
CLOCK_DELAY = 0.5e-6
EDGE = 1e-9
T_EN = 1e-6
SETTLE = 4e-6
JOBS = int(os.environ.get("ATHLIX_JOBS", "3"))

# 5 uA reference from vdd: steady in the block runs; in the whole circuit a PMOS mirror from
# vdd, switched by the driven enable, with 1 pF on each of its nodes
REFERENCE = """
iiref vdd iref dc 5u
ciref iref 0 1p
"""
SWITCHED_REFERENCE = f"""
iref0 rr 0 pwl(0 0 {T_EN} 0 {T_EN + EDGE} 5u)
xr0 rr rr vdd vdd sg13_hv_pmos w=20u l=5u
xr1 ro rr vdd vdd sg13_hv_pmos w=20u l=5u
xrs ro enb iref vdd sg13_hv_pmos w=4u l=0.5u
crr rr 0 1p
cro ro 0 1p
ciref iref 0 1p
"""

# Inverter pairs that drive clk and en in the whole circuit
DRIVERS = (ROOT / "bench" / "drivers.spice").read_text()


def window_start(settle=SETTLE):
    """Return the first rising clock edge at or after en + settle (at the edge's midpoint)."""
    count = math.ceil((T_EN + settle - CLOCK_DELAY) / PERIOD - 1e-9)
    return CLOCK_DELAY + count * PERIOD + EDGE / 2


def int1_probe(folder, name, body):
    """Run a first-integrator block body whose control section holds {probes} after an
    operating point; check the common-mode loop's state and return the printed figures."""
    lines, printed = headroom.probes(spice.cells(), "xint1.xcore", "xint1.cmc")
    log = spice.run(folder, name, body.replace("{probes}", lines))
    state = headroom.check(spice.values(log, printed))
    return log, state


def int1_block(folder, input_offset=0.0):
    """gm1 and DC gain with the differential output held at zero and the DAC on it (fed from
    the gain cell as in athlix_dsm), and C1.

    Only the difference of the outputs is held (vod), so the integrator's own common-mode loop
    sets the common mode and cmc; each run checks that state.
    """
    body = plant_input_offset(INT1_WITH_INPUT, input_offset) + f"""
vq q 0 {{vdd}}
vqb qb 0 0
xgain vbn vbp en vbd vdd 0 athlix_gain
xdac q qb vbd vbnc outp outn o2p o2n en vdd 0 athlix_dac
ecm cmx 0 vcm 0 1
vo2p o2p cmx 0
vo2n o2n cmx 0
vod outp outn 0
.control
set num_threads=1
option method=gear reltol=1e-4
op
{{probes}}
dc vin -0.01 0.01 0.01
let gm1 = (i(vod)[2]-i(vod)[0])/0.02
print gm1
dc vod -0.01 0.01 0.01
let gout1 = abs((i(vod)[2]-i(vod)[0])/0.02)
print gout1
.endc
"""
    log, state = int1_probe(folder, "int1_gm", body)
    held = spice.values(log, ["gm1", "gout1"])
    held["gain1"] = held["gm1"] / held["gout1"]
    held["cmc1"] = state["cmc_v"]
    held["margin1"] = state["least_margin_v"]

    # Differential capacitance at 10 kHz, 1 V differential AC across the outputs
    body = f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{REFERENCE}
vcmi inp 0 2.1
vcmj inn 0 2.1
* pre held low, as after the wake-up pulse: a plain operating point can otherwise settle
* with pre half on and the bias lines off (seen at ff_hot)
vpre pre 0 0
xbias iref en vbn vbnc vbp vbpc vsqa vsqb vcm pre vdd 0 athlix_bias
xint1 inp inn outp outn vcm vbn vbnc vbp vbpc vsqa vsqb pre en vdd 0 athlix_int1
vod outp outn dc 0 ac 1
.control
set num_threads=1
option method=gear reltol=1e-4
op
{{probes}}
ac lin 1 10k 10k
let c1 = abs(imag(i(vod)))/(2*pi*1e4)
print c1
.endc
"""
    log, _ = int1_probe(folder, "int1_c", body)
    held.update(spice.values(log, ["c1"]))
    return held


def int2_block(folder):
    """gm2 and DC gain with the differential output held at zero and the DAC on it, and C2;
    the second integrator's own common-mode loop sets its common mode."""
    body = f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{REFERENCE}
* pre held low, as after the wake-up pulse: a plain operating point can otherwise settle
* with pre half on and the bias lines off (seen at ff_hot)
vpre pre 0 0
xbias iref en vbn vbnc vbp vbpc vsqa vsqb vcm pre vdd 0 athlix_bias
vin d 0 0
esp inp vcm d 0 0.5
esn inn vcm d 0 -0.5
xint2 inp inn outp outn vcm vbn vbnc vbp vbpc pre en vdd 0 athlix_int2
vq q 0 {{vdd}}
vqb qb 0 0
xgain vbn vbp en vbd vdd 0 athlix_gain
xdac q qb vbd vbnc o1p o1n outp outn en vdd 0 athlix_dac
ecm cmx 0 vcm 0 1
vo1p o1p cmx 0
vo1n o1n cmx 0
vod outp outn 0
.control
set num_threads=1
option method=gear reltol=1e-4
dc vin -0.01 0.01 0.01
let gm2 = (i(vod)[2]-i(vod)[0])/0.02
print gm2
dc vod -0.01 0.01 0.01
let gout2 = abs((i(vod)[2]-i(vod)[0])/0.02)
print gout2
.endc
"""
    held = spice.values(spice.run(folder, "int2_gm", body), ["gm2", "gout2"])
    held["gain2"] = held["gm2"] / held["gout2"]
    body = f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{REFERENCE}
* pre held low, as after the wake-up pulse: a plain operating point can otherwise settle
* with pre half on and the bias lines off (seen at ff_hot)
vpre pre 0 0
xbias iref en vbn vbnc vbp vbpc vsqa vsqb vcm pre vdd 0 athlix_bias
xint2 vcm vcm outp outn vcm vbn vbnc vbp vbpc pre en vdd 0 athlix_int2
vod outp outn dc 0 ac 1
.control
set num_threads=1
option method=gear reltol=1e-4
ac lin 1 10k 10k
let c2 = abs(imag(i(vod)))/(2*pi*1e4)
print c2
.endc
"""
    held.update(spice.values(spice.run(folder, "int2_c", body), ["c2"]))
    return held


def dac_block(folder):
    """Id1 and Id2: half the change of the differential output current between q = 0 and q = 1."""
    results = {}
    for level, name in ((0, "low"), (1, "high")):
        body = f"""
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{REFERENCE}
* pre held low, as after the wake-up pulse: a plain operating point can otherwise settle
* with pre half on and the bias lines off (seen at ff_hot)
vpre pre 0 0
xbias iref en vbn vbnc vbp vbpc vsqa vsqb vcm pre vdd 0 athlix_bias
vq q 0 {{{level}*vdd}}
vqb qb 0 {{{1 - level}*vdd}}
xgain vbn vbp en vbd vdd 0 athlix_gain
xdac q qb vbd vbnc op1 on1 op2 on2 en vdd 0 athlix_dac
ecm cmx 0 vcm 0 1
vop1 op1 cmx 0
von1 on1 cmx 0
vop2 op2 cmx 0
von2 on2 cmx 0
.control
set num_threads=1
op
let diff1_{name} = (i(vop1)-i(von1))/2
let diff2_{name} = (i(vop2)-i(von2))/2
print diff1_{name}
print diff2_{name}
.endc
"""
        results.update(spice.values(spice.run(folder, f"dac_{name}", body),
                                    [f"diff1_{name}", f"diff2_{name}"]))
    return {"id1": (results["diff1_low"] - results["diff1_high"]) / 2,
            "id2": (results["diff2_low"] - results["diff2_high"]) / 2}


def blocks(folder):
    """Return gm1, Id1, C1, gm2, Id2, C2 and both integrators' DC gain at this corner."""
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        jobs = [pool.submit(int1_block, folder), pool.submit(int2_block, folder),
                pool.submit(dac_block, folder)]
        figures = {}
        for job in jobs:
            figures.update(job.result())
    for name in ("gm1", "id1", "c1", "gm2", "id2", "c2"):
        if not figures[name] > 0:
            raise MeasureError(f"block figure {name} = {figures[name]:g} is not positive")
    return figures


def whole_body(name, inputs, stop, step, max_step):
    """Return the deck body of the whole modulator, with the input sources vsp and vsn given
    as deck lines around the 2.1 V common mode cmi."""
    return f"""
.param period={PERIOD}
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vdrv vdrv 0 {{vdd}}
{DRIVERS}
vclk clks 0 pulse(0 {{vdd}} {CLOCK_DELAY} {EDGE} {EDGE} {{period/2-{EDGE}}} {{period}})
xdclk clks clkb clk vdrv 0 bench_driver
vens ens 0 pwl(0 0 {T_EN} 0 {T_EN + EDGE} {{vdd}} 1 {{vdd}})
xden ens enb en vdrv 0 bench_driver
{SWITCHED_REFERENCE}
vcmi cmi 0 2.1
{inputs}
rsp sp inp 1k
rsn sn inn 1k
xdut inp inn clk en iref dout clk_l en_l vdd vddl 0 athlix_dsm
cld dout 0 10f
clc clk_l 0 10f
cle en_l 0 10f
.control
set num_threads=1
* Gear integration. At -40 C ngspice now and then stops on a NaN ('timestep too small' at
* the clock driver, the first free node) at an instant that moves with every change of the
* deck; such a run is run again with the trapezoidal rule
option method=gear reltol=1e-4 trtol=20
* Take the power-down operating point by a 2 us transient of 1 ns steps from zero, skipping Newton,
* gmin and source stepping, which stop on a NaN from the kit's resistor model at -40 C
optran 0 0 0 1n 2u 0
save v(clk) v(dout) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
tran {step} {stop} 0 {max_step}
let v1 = v(xdut.v1p)-v(xdut.v1n)
let v2 = v(xdut.v2p)-v(xdut.v2n)
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(dout) v1 v2 v(clk)
.endc
"""


def whole(folder, name, inputs, stop, minutes=30, input_offset=0.0, comparator_offset=0.0):
    """Run the whole modulator and return its waveforms: dout, V1 and V2 differential.

    A run that stops on 'timestep too small' is run once more with the trapezoidal rule in
    place of gear. A planted input or comparator offset puts a source of that many volts in
    series with the transconductor's inp (in the bench) or the comparator's inp (in a copy of
    athlix_dsm made for this run).
    """
    body = plant_input_offset(whole_body(name, inputs, stop, 2e-9, 10e-9), input_offset)
    netlist = spice.cells()
    if comparator_offset:
        if netlist.count("xcmp v2p v2n ") != 1:
            raise MeasureError("athlix_dsm has no single 'xcmp v2p v2n' line")
        netlist = netlist.replace(
            "xcmp v2p v2n ", f"vplant_comparator v2px v2p {comparator_offset:.6g}\nxcmp v2px v2n ")
    spice.run_gear_then_trap(folder, name, body, minutes, netlist=netlist)
    return read_wrdata(Path(folder) / f"{name}.dat")
