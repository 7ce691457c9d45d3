athlix first integrator input noise
* .noise of athlix_int1 with its bias, referred to the differential input and integrated over
* 10 Hz to 4 kHz. An estimate: the clocked loop's own noise is not in it.
* Only the differential output is held, and its current sensed, because an open integrator runs
* to a rail on its own offset at ff_hot and its input-referred noise then means nothing; the
* integrator's own common-mode loop sets the common mode.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../netlist/athlix_gm_core.spice
.include ../../netlist/athlix_gm_cmfb.spice
.include ../../netlist/athlix_bias.spice
.include ../../netlist/athlix_int1.spice
.param vdd=3.3

* supply, enable and reference
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref0 rr 0 5u
xr0 rr rr vdd vdd sg13_hv_pmos w=20u l=5u
xr1 iref rr vdd vdd sg13_hv_pmos w=20u l=5u

* input through 1 kOhm per side
vcmi cmi 0 2.1
vin d 0 dc 0 ac 1
esp sp cmi d 0 0.5
esn sn cmi d 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

* pre held low, as after the wake-up pulse: a plain operating point can otherwise settle
* with pre half on and the bias lines off (seen at ff_hot)
vpre pre 0 0
xbias iref en vbn vbnc vbp vbpc vsqa vsqb vcm pre vdd 0 athlix_bias
xint1 inp inn outp outn vcm vbn vbnc vbp vbpc vsqa vsqb pre en vdd 0 athlix_int1
vod outp outn 0
hsense sense 0 vod 1

.control
set num_threads=1
op
let cmc_v = v(xint1.cmc)
print cmc_v
noise v(sense) vin dec 20 10 4k
setplot noise2
let noise_uv = inoise_total*1e6
print noise_uv
setplot noise1
let f = frequency
let density_nv = inoise_spectrum*1e9
wrdata noise_int1.dat density_nv
.endc
.end
