# Deck fragments shared by benches and recorded runs

# First integrator with its bias, steady 5 uA reference (1 pF on its node, as the source's own)
# and a differential DC input (source vin) through 1 kOhm per side
INT1_WITH_INPUT = """
vdd vdd 0 {vdd}
ven en 0 {vdd}
iiref vdd iref dc 5u
ciref iref 0 1p
vcmi cmi 0 2.1
vin d 0 0
esp sp cmi d 0 0.5
esn sn cmi d 0 -0.5
rsp sp inp 1k
rsn sn inn 1k
* pre held low, as after the wake-up pulse: a plain operating point can otherwise settle
* with pre half on and the bias lines off (seen at ff_hot)
vpre pre 0 0
xbias iref en vbn vbnc vbp vbpc vsqa vsqb vcm pre vdd 0 athlix_bias
xint1 inp inn outp outn vcm vbn vbnc vbp vbpc vsqa vsqb pre en vdd 0 athlix_int1
"""


def plant_input_offset(body, volts):
    """Return a body whose input path carries a source of volts in series with inp, so that
    the transconductor sees vin + volts; a known offset for the model's sign."""
    if not volts:
        return body
    if body.count("rsp sp inp 1k") != 1:
        raise ValueError("the body has no single 'rsp sp inp 1k' line to plant an offset on")
    return body.replace("rsp sp inp 1k", f"rsp sp inq 1k\nvplant_input inp inq {volts:.6g}")
