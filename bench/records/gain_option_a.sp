athlix gain option a conversion gain with a constant-transconductance bias
* g = gm1 0.4 V / Id1 at -40, 27 and 125 C, with the first integrator's core and common-mode
* amplifier biased from athlix_gain_option_a in place of athlix_bias's vbn and vbp. athlix_bias
* still makes vcm, vbnc, vbpc, vsqa, vsqb and pre from iref, and the DAC keeps its vbn, so Id1
* follows 1.2 V over a rppd. pre is low at DC, so the replica levels from iref play no part here.
* Only the differential output is held, by vod, whose current is the differential output current.
* The integrator's own common-mode loop sets its common mode.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/athlix_gm_core.spice
.include ../netlist/athlix_gm_cmfb.spice
.include ../netlist/athlix_bias.spice
.include ../netlist/athlix_dac.spice
.include gain_option_a.spice
.param vdd=3.3

* supply and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* reference: 1.2 V over 240 kOhm of rppd, copied into iref from vdd
vbg bg 0 1.2
vmeter bg bgr 0
xrbg bgr 0 0 rppd w=1u l=920u
fref vdd iref vmeter 1

* input, 2.1 V common mode through 1 kOhm per side
vcmin cmi 0 2.1
vin d 0 dc 0
esp sp cmi d 0 0.5
esn sn cmi d 0 -0.5
rsp sp inp 1k
rsn sn inn 1k

* bias block for the DAC, cascodes, vcm and the precharge, and the option's cell for the core
xbias iref en vbnr vbnc vbpr vbpc vsqa vsqb vcm pre vdd 0 athlix_bias
xcell en vbn vbp vdd 0 athlix_gain_option_a

* first integrator as in athlix_int1, its core and common-mode amplifier on the cell's lines
xcore inp inn outp outn cmc vbn vbnc vbp vbpc vsqa vsqb pre en vdd 0 athlix_gm_core
xcmfb outp outn vcm cmc vbn en vdd 0 athlix_gm_cmfb
xc1 outp outn cap_cmim w=30u l=30u
xc2 outp outn cap_cmim w=30u l=30u
xc3 outp outn cap_cmim w=30u l=30u
xc4 outp outn cap_cmim w=30u l=30u
xc5 outp outn cap_cmim w=30u l=30u
xc6 outp outn cap_cmim w=30u l=30u
xc7 outp outn cap_cmim w=30u l=30u
xc8 outp outn cap_cmim w=30u l=30u
xc9 outp outn cap_cmim w=30u l=30u

* DAC on the first integrator's outputs, second pair held at a copy of vcm. q follows vdd, so
* that nothing needs altering at the other corners.
vsel sel 0 1
bq q 0 v=v(vdd)*v(sel)
bqb qb 0 v=v(vdd)*(1-v(sel))
xdac q qb vbnr vbnc outp outn o2p o2n en vdd 0 athlix_dac
ecm cmx 0 vcm 0 1
vo2p o2p cmx 0
vo2n o2n cmx 0

* differential output held at zero
vod outp outn 0

.control
set num_threads=1
option method=gear reltol=1e-4

* keep the saturation figures of the tails, square-root devices, cascodes and sinks
save all
+ @n.xcore.xta.nsg13_hv_nmos[vds] @n.xcore.xta.nsg13_hv_nmos[vdss]
+ @n.xcore.xtb.nsg13_hv_nmos[vds] @n.xcore.xtb.nsg13_hv_nmos[vdss]
+ @n.xcore.xta.nsg13_hv_nmos[ids]
+ @n.xcore.xs1a.nsg13_hv_pmos[vds] @n.xcore.xs1a.nsg13_hv_pmos[vdss]
+ @n.xcore.xs2a.nsg13_hv_pmos[vds] @n.xcore.xs2a.nsg13_hv_pmos[vdss]
+ @n.xcore.xs1b.nsg13_hv_pmos[vds] @n.xcore.xs1b.nsg13_hv_pmos[vdss]
+ @n.xcore.xs2b.nsg13_hv_pmos[vds] @n.xcore.xs2b.nsg13_hv_pmos[vdss]
+ @n.xcore.xc1a.nsg13_hv_pmos[vds] @n.xcore.xc1a.nsg13_hv_pmos[vdss]
+ @n.xcore.xc2a.nsg13_hv_pmos[vds] @n.xcore.xc2a.nsg13_hv_pmos[vdss]
+ @n.xcore.xc1b.nsg13_hv_pmos[vds] @n.xcore.xc1b.nsg13_hv_pmos[vdss]
+ @n.xcore.xc2b.nsg13_hv_pmos[vds] @n.xcore.xc2b.nsg13_hv_pmos[vdss]
+ @n.xcore.xkp.nsg13_hv_pmos[vds] @n.xcore.xkp.nsg13_hv_pmos[vdss]
+ @n.xcore.xkn.nsg13_hv_pmos[vds] @n.xcore.xkn.nsg13_hv_pmos[vdss]
+ @n.xcore.xhp.nsg13_hv_nmos[vds] @n.xcore.xhp.nsg13_hv_nmos[vdss]
+ @n.xcore.xhn.nsg13_hv_nmos[vds] @n.xcore.xhn.nsg13_hv_nmos[vdss]
+ @n.xcore.xfp.nsg13_hv_nmos[vds] @n.xcore.xfp.nsg13_hv_nmos[vdss]
+ @n.xcore.xfn.nsg13_hv_nmos[vds] @n.xcore.xfn.nsg13_hv_nmos[vdss]
+ @n.xcore.xqp.nsg13_hv_nmos[vds] @n.xcore.xqp.nsg13_hv_nmos[vdss]
+ @n.xcore.xqn.nsg13_hv_nmos[vds] @n.xcore.xqn.nsg13_hv_nmos[vdss]

* Sweep temperature from 27 C outwards, each point starting from the one before, because an
* operating point taken cold from scratch fails to converge at -40 C. Index 0 is 27 C, index 4
* the end of the sweep.
alter vsel dc=1
alter vin dc=-0.01
echo sweeping q high, input minus
dc temp 27 125 24.5
set high_minus_up = $curplot
dc temp 27 -40 -16.75
set high_minus_down = $curplot

alter vsel dc=1
alter vin dc=0
echo sweeping q high, input zero
dc temp 27 125 24.5
set high_zero_up = $curplot
dc temp 27 -40 -16.75
set high_zero_down = $curplot

alter vsel dc=1
alter vin dc=0.01
echo sweeping q high, input plus
dc temp 27 125 24.5
set high_plus_up = $curplot
dc temp 27 -40 -16.75
set high_plus_down = $curplot

alter vsel dc=0
alter vin dc=-0.01
echo sweeping q low, input minus
dc temp 27 125 24.5
set low_minus_up = $curplot
dc temp 27 -40 -16.75
set low_minus_down = $curplot

alter vsel dc=0
alter vin dc=0
echo sweeping q low, input zero
dc temp 27 125 24.5
set low_zero_up = $curplot
dc temp 27 -40 -16.75
set low_zero_down = $curplot

alter vsel dc=0
alter vin dc=0.01
echo sweeping q low, input plus
dc temp 27 125 24.5
set low_plus_up = $curplot
dc temp 27 -40 -16.75
set low_plus_down = $curplot

* least saturation margin of each group at zero input, per sweep
foreach plot $high_zero_up $high_zero_down $low_zero_up $low_zero_down
  setplot $plot
  let ta = abs(@n.xcore.xta.nsg13_hv_nmos[vds]) - abs(@n.xcore.xta.nsg13_hv_nmos[vdss])
  let tb = abs(@n.xcore.xtb.nsg13_hv_nmos[vds]) - abs(@n.xcore.xtb.nsg13_hv_nmos[vdss])
  let tails = (ta + tb - abs(ta - tb))/2
  let s1a = abs(@n.xcore.xs1a.nsg13_hv_pmos[vds]) - abs(@n.xcore.xs1a.nsg13_hv_pmos[vdss])
  let s2a = abs(@n.xcore.xs2a.nsg13_hv_pmos[vds]) - abs(@n.xcore.xs2a.nsg13_hv_pmos[vdss])
  let s1b = abs(@n.xcore.xs1b.nsg13_hv_pmos[vds]) - abs(@n.xcore.xs1b.nsg13_hv_pmos[vdss])
  let s2b = abs(@n.xcore.xs2b.nsg13_hv_pmos[vds]) - abs(@n.xcore.xs2b.nsg13_hv_pmos[vdss])
  let sa = (s1a + s2a - abs(s1a - s2a))/2
  let sb = (s1b + s2b - abs(s1b - s2b))/2
  let shifted = (sa + sb - abs(sa - sb))/2
  let c1a = abs(@n.xcore.xc1a.nsg13_hv_pmos[vds]) - abs(@n.xcore.xc1a.nsg13_hv_pmos[vdss])
  let c2a = abs(@n.xcore.xc2a.nsg13_hv_pmos[vds]) - abs(@n.xcore.xc2a.nsg13_hv_pmos[vdss])
  let c1b = abs(@n.xcore.xc1b.nsg13_hv_pmos[vds]) - abs(@n.xcore.xc1b.nsg13_hv_pmos[vdss])
  let c2b = abs(@n.xcore.xc2b.nsg13_hv_pmos[vds]) - abs(@n.xcore.xc2b.nsg13_hv_pmos[vdss])
  let ca = (c1a + c2a - abs(c1a - c2a))/2
  let cb = (c1b + c2b - abs(c1b - c2b))/2
  let copies = (ca + cb - abs(ca - cb))/2
  let kp = abs(@n.xcore.xkp.nsg13_hv_pmos[vds]) - abs(@n.xcore.xkp.nsg13_hv_pmos[vdss])
  let kn = abs(@n.xcore.xkn.nsg13_hv_pmos[vds]) - abs(@n.xcore.xkn.nsg13_hv_pmos[vdss])
  let hp = abs(@n.xcore.xhp.nsg13_hv_nmos[vds]) - abs(@n.xcore.xhp.nsg13_hv_nmos[vdss])
  let hn = abs(@n.xcore.xhn.nsg13_hv_nmos[vds]) - abs(@n.xcore.xhn.nsg13_hv_nmos[vdss])
  let kk = (kp + kn - abs(kp - kn))/2
  let hh = (hp + hn - abs(hp - hn))/2
  let cascodes = (kk + hh - abs(kk - hh))/2
  let fp = abs(@n.xcore.xfp.nsg13_hv_nmos[vds]) - abs(@n.xcore.xfp.nsg13_hv_nmos[vdss])
  let fn = abs(@n.xcore.xfn.nsg13_hv_nmos[vds]) - abs(@n.xcore.xfn.nsg13_hv_nmos[vdss])
  let qp = abs(@n.xcore.xqp.nsg13_hv_nmos[vds]) - abs(@n.xcore.xqp.nsg13_hv_nmos[vdss])
  let qn = abs(@n.xcore.xqn.nsg13_hv_nmos[vds]) - abs(@n.xcore.xqn.nsg13_hv_nmos[vdss])
  let ff = (fp + fn - abs(fp - fn))/2
  let qq = (qp + qn - abs(qp - qn))/2
  let sinks = (ff + qq - abs(ff - qq))/2
  let ip = @n.xcore.xta.nsg13_hv_nmos[ids]
end

* combine the sweeps, gm1 over both DAC states and Id1 at zero input
setplot $high_zero_up
let gm1_up = ({$high_plus_up}.vod#branch - {$high_minus_up}.vod#branch + {$low_plus_up}.vod#branch - {$low_minus_up}.vod#branch)/0.04
let gm1_down = ({$high_plus_down}.vod#branch - {$high_minus_down}.vod#branch + {$low_plus_down}.vod#branch - {$low_minus_down}.vod#branch)/0.04
let id1_up = ({$low_zero_up}.vod#branch - {$high_zero_up}.vod#branch)/2
let id1_down = ({$low_zero_down}.vod#branch - {$high_zero_down}.vod#branch)/2
let g_up = gm1_up*0.4/id1_up
let g_down = gm1_down*0.4/id1_down

let gm1_m40 = gm1_down[4]
let gm1_p27 = gm1_up[0]
let gm1_p125 = gm1_up[4]
let id1_m40 = id1_down[4]
let id1_p27 = id1_up[0]
let id1_p125 = id1_up[4]
let g_m40 = g_down[4]
let g_p27 = g_up[0]
let g_p125 = g_up[4]
let drift_cold = abs(g_m40/g_p27 - 1)
let drift_hot = abs(g_p125/g_p27 - 1)
let gain_drift_pct = 100*(drift_cold + drift_hot + abs(drift_cold - drift_hot))/2
print gm1_m40 gm1_p27 gm1_p125 id1_m40 id1_p27 id1_p125
print g_m40 g_p27 g_p125 gain_drift_pct

* tail current IP, core common mode and the lines at zero input, q high
let ip_m40 = {$high_zero_down}.ip[4]
let ip_p27 = {$high_zero_up}.ip[0]
let ip_p125 = {$high_zero_up}.ip[4]
let cmc_m40 = {$high_zero_down}.cmc[4]
let cmc_p27 = {$high_zero_up}.cmc[0]
let cmc_p125 = {$high_zero_up}.cmc[4]
let outcm_m40 = ({$high_zero_down}.outp[4] + {$high_zero_down}.outn[4])/2
let outcm_p27 = ({$high_zero_up}.outp[0] + {$high_zero_up}.outn[0])/2
let outcm_p125 = ({$high_zero_up}.outp[4] + {$high_zero_up}.outn[4])/2
let vbn_m40 = {$high_zero_down}.vbn[4]
let vbn_p27 = {$high_zero_up}.vbn[0]
let vbn_p125 = {$high_zero_up}.vbn[4]
let vbp_m40 = {$high_zero_down}.vbp[4]
let vbp_p27 = {$high_zero_up}.vbp[0]
let vbp_p125 = {$high_zero_up}.vbp[4]
print ip_m40 ip_p27 ip_p125 cmc_m40 cmc_p27 cmc_p125 outcm_m40 outcm_p27 outcm_p125
print vbn_m40 vbn_p27 vbn_p125 vbp_m40 vbp_p27 vbp_p125

* least margins over both DAC states, per group and temperature
foreach group tails shifted copies cascodes sinks
  let hi = {$high_zero_down}.{$group}
  let lo = {$low_zero_down}.{$group}
  let down = (hi + lo - abs(hi - lo))/2
  let hi = {$high_zero_up}.{$group}
  let lo = {$low_zero_up}.{$group}
  let up = (hi + lo - abs(hi - lo))/2
  let margin_{$group}_m40 = down[4]
  let margin_{$group}_p27 = up[0]
  let margin_{$group}_p125 = up[4]
  print margin_{$group}_m40 margin_{$group}_p27 margin_{$group}_p125
end
.endc
.end
