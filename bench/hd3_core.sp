athlix gm_core hd3 transconductor core linearity
* The core alone with its common-mode amplifier and C1 as load, the differential output held at
* zero by the bench and the common mode by the loop, 0.4 Vpp differential at 1 kHz
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/athlix_gm_core.spice
.include ../netlist/athlix_gm_cmfb.spice
.include ../netlist/athlix_bias.spice
.param vdd=3.3

* supply and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* 5 uA reference from vdd
iref0 rr 0 5u
xr0 rr rr vdd vdd sg13_hv_pmos w=20u l=5u
xr1 iref rr vdd vdd sg13_hv_pmos w=20u l=5u

* input, 2.1 V common mode through 1 kOhm per side
vcmin cmi 0 2.1
vin d 0 dc 0 sin(0 0.2 1k 0 0 0)
esp sp cmi d 0 0.5
esn sn cmi d 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

* bias lines, common-mode loop and core
* pre held low, as after the wake-up pulse: a plain operating point can otherwise settle
* with pre half on and the bias lines off (seen at ff_hot)
vpre pre 0 0
xbias iref en vbn vbnc vbp vbpc vsqa vsqb vcm pre vdd 0 athlix_bias
xcmfb outp outn vcm cmc vbn en vdd 0 athlix_gm_cmfb
xdut inp inn outp outn cmc vbn vbnc vbp vbpc vsqa vsqb pre en vdd 0 athlix_gm_core

* C1, nine 30 x 30 um units between the outputs
xc1 outp outn cap_cmim w=30u l=30u
xc2 outp outn cap_cmim w=30u l=30u
xc3 outp outn cap_cmim w=30u l=30u
xc4 outp outn cap_cmim w=30u l=30u
xc5 outp outn cap_cmim w=30u l=30u
xc6 outp outn cap_cmim w=30u l=30u
xc7 outp outn cap_cmim w=30u l=30u
xc8 outp outn cap_cmim w=30u l=30u
xc9 outp outn cap_cmim w=30u l=30u

* differential output held at zero; its current is the differential output current
vod outp outn 0

.control
set num_threads=1
option method=gear reltol=1e-4

* common-mode state at zero input
op
let cmc_v = v(cmc)
print cmc_v
save i(vod)

* gain and input offset at zero input
dc vin -0.01 0.01 0.01
let idc = i(vod)
let gm = (idc[2]-idc[0])/0.02
let gm1_us = gm*1e6
let offset_mv = -idc[1]/gm*1e3
echo "gm1_us = $&gm1_us"
echo "offset_mv = $&offset_mv"

* one settling period, two analysed
tran 0.5u 3m 0 0.5u
let idiff = i(vod)
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata hd3.dat idiff
.endc
.end
