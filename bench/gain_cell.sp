athlix gain cell tail currents
* The cell alone on the bias block, its output line driving the first DAC's two tails, both
* steered to a fixed vdd/2. The reference is 1.2 V over 240 kOhm of rppd, copied into iref.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/athlix_bias.spice
.include ../netlist/athlix_dac.spice
.include ../netlist/athlix_gain.spice
.param vdd=3.3

* supply and enable, with a meter on the cell's supply
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsup vdd vddg 0

* reference current
vbg bg 0 1.2
vmeter bg bgr 0
xrbg bgr 0 0 rppd w=1u l=920u
fref vdd iref vmeter 1

xbias iref en vbn vbnc vbp vbpc vsqa vsqb vcm pre vdd 0 athlix_bias
xgain vbn vbp en vbd vddg 0 athlix_gain

* DAC tails steered to the op side, held at vdd/2
vq q 0 {vdd}
vqb qb 0 0
vout out 0 {vdd/2}
vt1 out op1 0
vt2 out op2 0
xdac q qb vbd vbnc op1 on1 op2 on2 en vdd 0 athlix_dac
von on1 0 {vdd/2}
von2 on2 0 {vdd/2}

.control
set num_threads=1
option method=gear reltol=1e-4
op
let tail1_ua = i(vt1)*1e6
let tail2_ua = i(vt2)*1e6
let vbd_v = v(vbd)
let supply_ua = i(vsup)*1e6
echo "tail1_ua = $&tail1_ua"
echo "tail2_ua = $&tail2_ua"
echo "vbd_v = $&vbd_v"
echo "supply_ua = $&supply_ua"
.endc
.end
