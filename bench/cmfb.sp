athlix cmfb common-mode loop gains
* Tian's double injection at one wire of each loop, with every real load in place:
* loop 1 at cmc between athlix_gm_cmfb (side a) and the core's sink gates (side b),
* loop 2 at y between the second integrator's sense amplifier (side a) and its loads (side b).
* The first integrator is wired here from its parts, exactly as in athlix_int1, so that its
* cmc wire can be cut. The DAC's switches sit half on (q = qb = vdd/2), the comparator in reset.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../netlist/athlix_gm_core.spice
.include ../netlist/athlix_gm_cmfb.spice
.include ../netlist/athlix_int1.spice
.include ../netlist/athlix_int2.spice
.include ../netlist/athlix_cmp.spice
.include ../netlist/athlix_dac.spice
.include ../netlist/athlix_gain.spice
.include ../netlist/athlix_bias.spice
.param vdd=3.3

* supply, enable and reference
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vpreb preb 0 {vdd}
vclk clk 0 0
vq q 0 {vdd/2}
vqb qb 0 {vdd/2}
iref0 rr 0 5u
xr0 rr rr vdd vdd sg13_hv_pmos w=20u l=5u
xr1 iref rr vdd vdd sg13_hv_pmos w=20u l=5u
* pre held low, as after the wake-up pulse: a plain operating point can otherwise settle
* with pre half on and the bias lines off (seen at ff_hot)
vpre pre 0 0
xbias iref en vbn vbnc vbp vbpc vsqa vsqb vcm pre vdd 0 athlix_bias

* inputs at 2.1 V through 1 kOhm per side
vcmi cmi 0 2.1
rsp cmi inp 1k
rsn cmi inn 1k

* loop 1: first integrator from its parts, cut at cmc
xcore1 inp inn v1p v1n cmcb vbn vbnc vbp vbpc vsqa vsqb pre en vdd 0 athlix_gm_core
xcmfb1 v1p v1n vcm cmca vbn en vdd 0 athlix_gm_cmfb
xc1a v1p v1n cap_cmim w=30u l=30u
xc1b v1p v1n cap_cmim w=30u l=30u
xc1c v1p v1n cap_cmim w=30u l=30u
xc1d v1p v1n cap_cmim w=30u l=30u
xc1e v1p v1n cap_cmim w=30u l=30u
xc1f v1p v1n cap_cmim w=30u l=30u
xc1g v1p v1n cap_cmim w=30u l=30u
xc1h v1p v1n cap_cmim w=30u l=30u
xc1i v1p v1n cap_cmim w=30u l=30u
vbrk1 cmca cmcb dc 0 ac 0
ibrk1 0 cmca dc 0 ac 0

* loop 2: second integrator from its parts, cut at y
xcore2 v1p v1n v2p v2n vcm yb vbn vbp vbpc pre preb en enb vdd 0 athlix_int2_core
xcmfb2 v2p v2n vcm ya vbn en enb vdd 0 athlix_int2_cmfb
vbrk2 ya yb dc 0 ac 0
ibrk2 0 ya dc 0 ac 0

* real loads: DAC on both integrators, comparator on the second
xgain vbn vbp en vbd vdd 0 athlix_gain
xdac q qb vbd vbnc v1p v1n v2p v2n en vdd 0 athlix_dac
xcmp v2p v2n clk en cq cqb vdd 0 athlix_cmp

.control
set num_threads=1
option method=gear reltol=1e-4
op
let cm1_v = (v(v1p)+v(v1n))/2
let cm2_v = (v(v2p)+v(v2n))/2
print cm1_v
print cm2_v

* loop 1, voltage then current injection
alter vbrk1 acmag=1
ac dec 40 1 1g
let va1 = v(cmca)
let vb1 = v(cmcb)
alter vbrk1 acmag=0
alter ibrk1 acmag=1
ac dec 40 1 1g
let ib1 = i(vbrk1)
alter ibrk1 acmag=0

* loop 2, voltage then current injection
alter vbrk2 acmag=1
ac dec 40 1 1g
let va2 = v(ya)
let vb2 = v(yb)
alter vbrk2 acmag=0
alter ibrk2 acmag=1
ac dec 40 1 1g
let ib2 = i(vbrk2)

* loop gains, positive at DC for negative feedback
let tv1 = -ac1.va1/ac1.vb1
let ti1 = (1-ac2.ib1)/ac2.ib1
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let tv2 = -ac3.va2/ac3.vb2
let ti2 = (1-ac4.ib2)/ac4.ib2
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let re1 = real(t1)
let im1 = imag(t1)
let re2 = real(t2)
let im2 = imag(t2)
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata cmfb1_loop.dat re1 im1
wrdata cmfb2_loop.dat re2 im2
.endc
.end
