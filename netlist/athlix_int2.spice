* athlix_int2 second integrator
* The pair's source resistor carries most of 1/gm2, so gm2 holds within 1.5% out to +-0.3 V
* and tracks over the corners. The common-mode amplifier is its own subcircuit so that
* bench/cmfb.sp can cut the loop at y; that deck wires the two parts as below.

.subckt athlix_int2_cmfb outp outn vcm y vbn en enb vdd vss
* sense pairs, Vov 0.35 V, linear over the whole output swing
xc1 x outp tc1 vss sg13_hv_nmos w=1u l=5u
xc2 y vcm tc1 vss sg13_hv_nmos w=1u l=5u
xc3 x outn tc2 vss sg13_hv_nmos w=1u l=5u
xc4 y vcm tc2 vss sg13_hv_nmos w=1u l=5u

* tails, two 1 uA units each
xct1 tc1 vbn vss vss sg13_hv_nmos w=2u l=5u ng=2
xct2 tc2 vbn vss vss sg13_hv_nmos w=2u l=5u ng=2

* diodes; short L keeps the pole at y high
xdy y y vdd vdd sg13_hv_pmos w=2u l=2u
xdx x x vdd vdd sg13_hv_pmos w=2u l=2u

* power-down: y, x and the tails to vdd, so no sense device conducts whatever vcm does
xpu1 y en vdd vdd sg13_hv_pmos w=0.5u l=0.45u
xpu2 x en vdd vdd sg13_hv_pmos w=0.5u l=0.45u
xpu5 tc1 en vdd vdd sg13_hv_pmos w=0.5u l=0.45u
xpu6 tc2 en vdd vdd sg13_hv_pmos w=0.5u l=0.45u

* wire loads
cwx x vss 5f
cwy y vss 5f
cwtc1 tc1 vss 3f
cwtc2 tc2 vss 3f
.ends athlix_int2_cmfb

.subckt athlix_int2_core inp inn outp outn vcm y vbn vbp vbpc pre preb en enb vdd vss
* input pair, moderate inversion (gm 80 uS); long L because the pair sets Rout
xm1 outn inp s1 vss sg13_hv_nmos w=40u l=4u
xm2 outp inn s2 vss sg13_hv_nmos w=40u l=4u

* tails, six 1 uA units each
xmt1 s1 vbn vss vss sg13_hv_nmos w=6u l=5u ng=6
xmt2 s2 vbn vss vss sg13_hv_nmos w=6u l=5u ng=6

* degeneration, 61 kOhm rppd for its low tempco
xrs s1 s2 vss rppd w=0.5u l=119u

* fixed loads, four 1 uA units each
xlfp cpp vbp vdd vdd sg13_hv_pmos w=16u l=5u ng=4
xlfn cpn vbp vdd vdd sg13_hv_pmos w=16u l=5u ng=4

* controlled loads, 1.75 of the y diode (3.5 uA nominal of the 7.5 uA a side). Half the load
* current under control gives the common-mode loop 2.3 times the gain of a 1.5 uA share, which
* left the common mode wandering 20 mV with V2's swing at ff, 3.0 V, -40 C
xlcp cpp y vdd vdd sg13_hv_pmos w=3.5u l=2u
xlcn cpn y vdd vdd sg13_hv_pmos w=3.5u l=2u

* cascodes, wide so the loads keep 0.2 V above Vdsat
xkp outp vbpc cpp vdd sg13_hv_pmos w=20u l=2u
xkn outn vbpc cpn vdd sg13_hv_pmos w=20u l=2u

* C2 = 15 pF in two anti-parallel halves, so each output sees half of each plate. The loop
* ignores V2's scale, so a larger C2 shrinks V2's swing, which kept the common-mode sense pairs
* from holding the common mode within 10 mV at ff, -40 C: at 5 pF at 3.6 V, and at 10 pF with
* the wcs passives, where the fixed 5 uA reference makes the tracking DAC current 1.6 times typical
xc2a outp outn cap_cmim w=70.7u l=70.7u
xc2b outn outp cap_cmim w=70.7u l=70.7u

* common-mode capacitance, 0.5 pF a side, so that the comparator's kickback and the DAC's
* switching charge move the common mode less between two corrections
xccp outp vss cap_cmim w=18u l=18u
xccn outn vss cap_cmim w=18u l=18u

* pre: transmission gates to vcm; equal N and P widths balance the charge on release
xpsn1 outp pre vcm vss sg13_hv_nmos w=1u l=0.45u
xpsp1 outp preb vcm vdd sg13_hv_pmos w=1u l=0.45u
xpsn2 outn pre vcm vss sg13_hv_nmos w=1u l=0.45u
xpsp2 outn preb vcm vdd sg13_hv_pmos w=1u l=0.45u

* power-down: cascode nodes to vdd, outputs and pair sources to vss
xpu3 cpp en vdd vdd sg13_hv_pmos w=0.5u l=0.45u
xpu4 cpn en vdd vdd sg13_hv_pmos w=0.5u l=0.45u
xpd1 outp enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xpd2 outn enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xpd3 s1 enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xpd6 s2 enb vss vss sg13_hv_nmos w=0.5u l=0.45u

* wire loads
cws1 s1 vss 5f
cws2 s2 vss 5f
cwcpp cpp vss 5f
cwcpn cpn vss 5f
cwoutp outp vss 10f
cwoutn outn vss 10f
.ends athlix_int2_core

.subckt athlix_int2 inp inn outp outn vcm vbn vbnc vbp vbpc pre en vdd vss
* enable and precharge inverters
xien_n enb en vss vss sg13_hv_nmos w=0.5u l=0.45u
xien_p enb en vdd vdd sg13_hv_pmos w=1u l=0.45u
xipr_n preb pre vss vss sg13_hv_nmos w=0.5u l=0.45u
xipr_p preb pre vdd vdd sg13_hv_pmos w=1u l=0.45u

xcore inp inn outp outn vcm y vbn vbp vbpc pre preb en enb vdd vss athlix_int2_core
xcmfb outp outn vcm y vbn en enb vdd vss athlix_int2_cmfb

* wire loads
cwenb enb vss 3f
cwpreb preb vss 3f
.ends athlix_int2
