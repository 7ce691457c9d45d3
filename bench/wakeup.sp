athlix wakeup from enable
* Two modulators, at -0.4 V and +0.4 V, enabled at 1 us, disabled for 300 ns at 21 us and enabled
* again, so the second enable starts from a short power-down.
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
.include ../netlist/athlix_lsdn.spice
.include ../netlist/athlix_bias.spice
.include ../netlist/athlix_dsm.spice
.include drivers.spice
.param vdd=3.3 vddl=1.2 period=976.5625n

* supplies; the drivers have their own
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vdrv vdrv 0 {vdd}

* clock and enable through inverter pairs
vclk clks 0 pulse(0 {vdd} 0.5u 1n 1n {period/2-1n} {period})
xdclk clks clkb clk vdrv 0 bench_driver
vens ens 0 pwl(0 0 1u 0 1.001u {vdd} 21u {vdd} 21.001u 0 21.3u 0 21.301u {vdd} 42u {vdd})
xden ens enb en vdrv 0 bench_driver

* 5 uA references: PMOS mirrors from vdd, switched by the driven enable
iref0 rr 0 pwl(0 0 1u 0 1.001u 10u 21u 10u 21.001u 0 21.3u 0 21.301u 10u)
xr0 rr rr vdd vdd sg13_hv_pmos w=40u l=5u
xra roa rr vdd vdd sg13_hv_pmos w=20u l=5u
xrsa roa enb irefa vdd sg13_hv_pmos w=4u l=0.5u
xrb rob rr vdd vdd sg13_hv_pmos w=20u l=5u
xrsb rob enb irefb vdd sg13_hv_pmos w=4u l=0.5u

* inputs through 1 kOhm per side
vcmi cmi 0 2.1
vap sap cmi -0.2
van san cmi 0.2
rap sap inpa 1k
ran san inna 1k
vbp sbp cmi 0.2
vbn sbn cmi -0.2
rbp sbp inpb 1k
rbn sbn innb 1k

xa inpa inna clk en irefa douta clk_la en_la vdd vddl 0 athlix_dsm
xb inpb innb clk en irefb doutb clk_lb en_lb vdd vddl 0 athlix_dsm
cla douta 0 10f
clb doutb 0 10f

.control
set num_threads=1
* Gear integration. At -40 C ngspice now and then stops on a NaN ('timestep too small' at
* the clock driver, the first free node) at an instant that moves with every change of the
* deck; such a run is run again with the trapezoidal rule
option method=gear reltol=1e-4 trtol=20
* Take the power-down operating point by a 2 us transient of 1 ns steps from zero, skipping Newton,
* gmin and source stepping, which stop on a NaN from the kit's resistor model at -40 C
optran 0 0 0 1n 2u 0
save v(xa.vbn) v(xa.vbd) v(xa.vbnc) v(xa.vbp) v(xa.vbpc) v(xa.vcm) v(xa.vsqa) v(xa.vsqb)
+ v(xa.v1p) v(xa.v1n) v(xa.v2p) v(xa.v2n) v(xa.xint1.cmc)
+ v(xa.xint1.xcore.g1a) v(xa.xint1.xcore.g2a) v(xa.xint1.xcore.g1b) v(xa.xint1.xcore.g2b)
+ v(xb.vbn) v(xb.vbd) v(xb.vbnc) v(xb.vbp) v(xb.vbpc) v(xb.vcm) v(xb.vsqa) v(xb.vsqb)
+ v(xb.v1p) v(xb.v1n) v(xb.v2p) v(xb.v2n) v(xb.xint1.cmc)
+ v(xb.xint1.xcore.g1a) v(xb.xint1.xcore.g2a) v(xb.xint1.xcore.g1b) v(xb.xint1.xcore.g2b)
tran 5n 41.4u 0 10n

* integrator common modes and the first loop's control node, judged by their moving average
let cm1a = (v(xa.v1p)+v(xa.v1n))/2
let cm2a = (v(xa.v2p)+v(xa.v2n))/2
let cmca = v(xa.xint1.cmc)
let cm1b = (v(xb.v1p)+v(xb.v1n))/2
let cm2b = (v(xb.v2p)+v(xb.v2n))/2
let cmcb = v(xb.xint1.cmc)

* write both enables' records
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(xa.vbn) v(xa.vbd) v(xa.vbnc) v(xa.vbp) v(xa.vbpc) v(xa.vcm) v(xa.vsqa) v(xa.vsqb)
+ cm1a cm2a cmca
+ v(xa.xint1.xcore.g1a) v(xa.xint1.xcore.g2a) v(xa.xint1.xcore.g1b) v(xa.xint1.xcore.g2b)
+ v(xb.vbn) v(xb.vbd) v(xb.vbnc) v(xb.vbp) v(xb.vbpc) v(xb.vcm) v(xb.vsqa) v(xb.vsqb)
+ cm1b cm2b cmcb
+ v(xb.xint1.xcore.g1a) v(xb.xint1.xcore.g2a) v(xb.xint1.xcore.g1b) v(xb.xint1.xcore.g2b)
shell cp wakeup.dat wakeup2.dat
echo "t_en = 1.0005e-06" > wakeup.env
echo "period = 976.5625e-9" >> wakeup.env
echo "t_end = 21.0e-06" >> wakeup.env
echo "t_en = 21.3005e-06" > wakeup2.env
echo "period = 976.5625e-9" >> wakeup2.env
.endc
.end
