athlix supply current
* Power-down with the clock running (to 10.4 us), stopped high (to 21.4 us) and stopped low (to
* 32.4 us), then en high at 33 us with the clock running; each current is a mean over a window.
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

* supplies; the drivers have their own, so only the modulator's current is measured
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vdrv vdrv 0 {vdd}

* clock source, gated to running, stopped high or stopped low; the driver gives the pin its edges
vpulse pulse 0 pulse(0 1 0.5u 1n 1n {period/2-1n} {period})
vrun run 0 pwl(0 1 10.4u 1 10.401u 0 32.4u 0 32.401u 1)
vhigh high 0 pwl(0 0 10.4u 0 10.401u 1 21.4u 1 21.401u 0)
bclk clks 0 v={vdd}*(v(pulse)*v(run)+v(high))
xdclk clks clkb clk vdrv 0 bench_driver

* enable
vens ens 0 pwl(0 0 33u 0 33.001u {vdd})
xden ens enb en vdrv 0 bench_driver

* 5 uA reference: a PMOS mirror from vdd, switched by the driven enable, 1 pF on each node
iref0 rr 0 pwl(0 0 33u 0 33.001u 5u)
xr0 rr rr vdd vdd sg13_hv_pmos w=20u l=5u
xr1 ro rr vdd vdd sg13_hv_pmos w=20u l=5u
xrs ro enb iref vdd sg13_hv_pmos w=4u l=0.5u
crr rr 0 1p
cro ro 0 1p
ciref iref 0 1p

* zero input through 1 kOhm per side
vcmi cmi 0 2.1
rp cmi inp 1k
rn cmi inn 1k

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
save i(vdd) i(vddl)
tran 5n 74.3u 0 10n
meas tran irun avg i(vdd) from=2u to=10.2u
meas tran ihigh avg i(vdd) from=13u to=21.2u
meas tran ilow avg i(vdd) from=24u to=32.2u
meas tran iact avg i(vdd) from=42u to=73.25u
meas tran ilpd avg i(vddl) from=2u to=32.2u
meas tran ilact avg i(vddl) from=42u to=73.25u
let pd_running_ua = -irun*1e6
let pd_stopped_high_ua = -ihigh*1e6
let pd_stopped_low_ua = -ilow*1e6
let worst_a = pd_running_ua*(pd_running_ua ge pd_stopped_high_ua) + pd_stopped_high_ua*(pd_running_ua lt pd_stopped_high_ua)
let pd_current_ua = worst_a*(worst_a ge pd_stopped_low_ua) + pd_stopped_low_ua*(worst_a lt pd_stopped_low_ua)
let active_current_ua = -iact*1e6
let vddl_pd_current_ua = -ilpd*1e6
let vddl_active_current_ua = -ilact*1e6
print pd_running_ua
print pd_stopped_high_ua
print pd_stopped_low_ua
print pd_current_ua
print active_current_ua
print vddl_pd_current_ua
print vddl_active_current_ua
.endc
.end
