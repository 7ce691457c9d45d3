#!/usr/bin/env python3
# Gain bench: the conversion gain g = gm1 0.4 V / Id1 over temperature

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from athlix import MeasureError, headroom, spice
from athlix.cli import figure, note, run, signoff_dir

# g at tt, 27 C, with the bandgap reference and the extracted core, against which the spread is
# judged
G_TYPICAL = 0.4518
FULL_SCALE = 0.4
TEMPERATURES = {"m40": -40, "p27": 27, "p125": 125}

# The first integrator with its own common-mode loop, only its differential output held (vod,
# whose current is the differential output current), and the DAC on the same outputs fed from
# the gain cell as in athlix_dsm. The reference is 1.2 V over a kit rppd, as a bandgap current on
# the chip, copied into iref; the fixed 5 uA takes its place with the bandgap at zero.
BODY = """
vdd vdd 0 {vdd}
ven en 0 {vdd}

vbg bg 0 1.2
vmeter bg bgr 0
xrbg bgr 0 0 rppd w=1u l=920u
fref vdd iref vmeter 1
ifix vdd iref dc 0

vcmi cmi 0 2.1
vin d 0 dc 0
esp sp cmi d 0 0.5
esn sn cmi d 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

* pre held low, as after the wake-up pulse: a plain operating point can otherwise settle
* with pre half on and the bias lines off (seen at ff_hot)
vpre pre 0 0
xbias iref en vbn vbnc vbp vbpc vsqa vsqb vcm pre vdd 0 athlix_bias
xgain vbn vbp en vbd vdd 0 athlix_gain
xint1 inp inn outp outn vcm vbn vbnc vbp vbpc vsqa vsqb pre en vdd 0 athlix_int1

vsel sel 0 1
bq q 0 v=v(vdd)*v(sel)
bqb qb 0 v=v(vdd)*(1-v(sel))
xdac q qb vbd vbnc outp outn o2p o2n en vdd 0 athlix_dac
ecm cmx 0 vcm 0 1
vo2p o2p cmx 0
vo2n o2n cmx 0

vod outp outn 0

.control
set num_threads=1
option method=gear reltol=1e-4
op
{probes}
{sweeps}
.endc
"""

# Temperature runs from 27 C outwards, each point starting from the one before: an operating
# point taken cold from scratch does not converge at -40 C
SWEEPS = [("up", "27 125 24.5", {"p27": 0, "p125": 4}), ("down", "27 -40 -16.75", {"m40": 4})]


# Small-signal steps, and the chord to full scale that a DC reading of a rail sees
STEPS = [("minus", -0.01), ("plus", 0.01)]
CHORDS = [("full_minus", -0.4), ("full_plus", 0.4)]


def sweeps():
    """Return the control lines that print the differential output current of every state:
    reference, DAC state, input step and temperature."""
    lines = []
    for reference, bandgap, fixed in (("bandgap", "1.2", "0"), ("fixed", "0", "5u")):
        lines += [f"alter vbg dc={bandgap}", f"alter ifix dc={fixed}"]
        for state, select in (("high", 1), ("low", 0)):
            lines.append(f"alter vsel dc={select}")
            steps = STEPS + (CHORDS if reference == "bandgap" and state == "high" else [])
            for step, vin in steps:
                lines.append(f"alter vin dc={vin}")
                for direction, sweep, points in SWEEPS:
                    lines += [f"dc temp {sweep}", "let current = i(vod)"]
                    for label, index in points.items():
                        name = f"i_{reference}_{state}_{step}_{label}"
                        lines += [f"let {name} = current[{index}]", f"print {name}"]
    return "\n".join(lines)


def gains(values, reference):
    """Return g at each temperature from the printed currents of one reference."""
    result = {}
    for label in TEMPERATURES:
        def current(state, step):
            name = f"i_{reference}_{state}_{step}_{label}"
            if name not in values:
                raise MeasureError(f"no current {name}")
            return values[name]
        gm1 = (current("high", "plus") - current("high", "minus")) / 0.02
        id1 = ((current("low", "minus") + current("low", "plus"))
               - (current("high", "minus") + current("high", "plus"))) / 4
        if not (gm1 > 0 and id1 > 0):
            raise MeasureError(f"{reference} reference at {label}: gm1 {gm1:g} S, Id1 {id1:g} A")
        result[label] = {"gm1": gm1, "id1": id1, "g": gm1 * FULL_SCALE / id1}
        if f"i_{reference}_high_full_plus_{label}" in values:
            chord = (current("high", "full_plus") - current("high", "full_minus")) / 0.8
            result[label]["g_full"] = chord * FULL_SCALE / id1
    return result


def drift_pct(result, key="g"):
    """Return the largest |g(T)/g(27 C) - 1| in percent."""
    reference = result["p27"][key]
    return max(abs(point[key] / reference - 1) for point in result.values()) * 100


def measure(argv):
    folder = Path(signoff_dir()) / "gain"
    netlist = spice.cells()
    probes, printed = headroom.probes(netlist, "xint1.xcore", "xint1.cmc")
    names = [f"i_{reference}_{state}_{step}_{label}" for reference in ("bandgap", "fixed")
             for state in ("high", "low") for step in ("minus", "plus") for label in TEMPERATURES]
    names += [f"i_bandgap_high_{step}_{label}" for step, _ in CHORDS for label in TEMPERATURES]

    # One deck: the state at the corner's temperature, then the temperature runs
    note("gain runs")
    log = spice.run(folder, "gain", BODY.replace("{probes}", probes).replace("{sweeps}", sweeps()))
    values = spice.values(log, names + printed)
    state = headroom.check({name: values[name] for name in printed})

    # g, its drift and its spread, with the bandgap reference and with the fixed one
    for reference, suffix in (("bandgap", ""), ("fixed", "_fixed")):
        result = gains(values, reference)
        for label, point in result.items():
            figure(f"gm1{suffix}_us_{label}", point["gm1"] * 1e6)
            figure(f"id1{suffix}_ua_{label}", point["id1"] * 1e6)
            figure(f"g{suffix}_{label}", point["g"])
        if reference == "bandgap":
            # The row takes the worse of the small-signal gain and the chord to full scale
            for label, point in result.items():
                figure(f"g_full_{label}", point["g_full"])
            small, chord = drift_pct(result), drift_pct(result, "g_full")
            figure("gain_drift_small_pct", small)
            figure("gain_drift_full_pct", chord)
            figure("gain_drift_pct", max(small, chord))
        else:
            figure(f"gain_drift{suffix}_pct", drift_pct(result))
        figure(f"gain_spread{suffix}_pct", abs(result["p27"]["g"] / G_TYPICAL - 1) * 100)
    figure("cmc_v", state["cmc_v"])
    figure("least_margin_v", state["least_margin_v"])


if __name__ == "__main__":
    sys.exit(run(measure))
