* athlix_gm_core square-root linearised transconductor
* Two equal halves after Popa, CMOS transconductor with extended linearity range, sections 2 and 3.
* Half B takes the inputs swapped. Both halves run the same tail current IP through the same pair
* K0, so IPA K0A = IPB K0B holds exactly and the mobility terms of the two halves cancel; the output
* is K0 (dVA - dVB) vid, set by the two shift resistors alone. The point, shift A 32 um and shift B
* 21.5 um, is the equal-halves point of the recorded sweep (doc/records/hd3_sweep.csv) with the most
* HD3 margin at its worst corner among those of equal gm1 and noise; unequal tails lost 13 dB or
* more of HD3 there. Past full scale the slope rises (1.38 to 1.6 uS at tt near 1.0 V) until both
* pairs steer fully, near 1.2 V at tt, 1.1 V at ss_cold and 1.4 V at ff_hot, where the output clips
* at 1.41, 1.81 and 1.04 times the first DAC current (doc/records/transfer.csv). The transfer never
* falls back, but the loop overloads from about 0.82 V at tt and 0.63 V at ss_cold.
* Each square-root circuit is a voltage-translinear loop: the diode's source sits dV below vdd on the
* shift resistor, the shifted device's source at vdd, so Ishift - Icopy = sqrt(2 K0) dV sqrt(I).
.subckt athlix_gm_core inp inn outp outn cmc vbn vbnc vbp vbpc vsqa vsqb pre en vdd vss

* tails, 10 uA each from the 1 uA/um mirror line; no cascode, because the pairs' sources
* sit only 0.55 V up at ss_cold and the tail's impedance matters little to a differential output
xta sa vbn vss vss sg13_hv_nmos w=10u l=5u ng=10
xtb sb vbn vss vss sg13_hv_nmos w=10u l=5u ng=10

* pair A, K0 = 20 uA/V2 (Vov 0.7 V at 5 uA); 2120 um2 each for flicker and offset
xp1a g1a inn sa vss sg13_hv_nmos w=20u l=106u
xp2a g2a inp sa vss sg13_hv_nmos w=20u l=106u

* pair B, inputs swapped
xp1b g1b inp sb vss sg13_hv_nmos w=20u l=106u
xp2b g2b inn sb vss sg13_hv_nmos w=20u l=106u

* shift resistors carry the diodes and copies, 2 IP = 20 uA; their difference sets gm1
* (1.38 uS at tt, 1.83 uS at ss_cold: full scale plus a 3-sigma offset stays at 74% of the DAC)
xra vdd pa vdd rppd w=1u l=32u
xrb vdd pb vdd rppd w=1u l=21.5u

* square-root diodes, K0 = 110 uA/V2 keeps Vov under 0.4 V at full scale
xd1a g1a g1a pa pa sg13_hv_pmos w=66u l=15u
xd2a g2a g2a pa pa sg13_hv_pmos w=66u l=15u
xd1b g1b g1b pb pb sg13_hv_pmos w=66u l=15u
xd2b g2b g2b pb pb sg13_hv_pmos w=66u l=15u

* copies of the diode currents, cross-coupled to the outputs
xc1a sp g1a pa pa sg13_hv_pmos w=66u l=15u
xc2a sn g2a pa pa sg13_hv_pmos w=66u l=15u
xc1b sp g1b pb pb sg13_hv_pmos w=66u l=15u
xc2b sn g2b pb pb sg13_hv_pmos w=66u l=15u

* shifted devices, source at vdd
xs1a sn g1a vdd vdd sg13_hv_pmos w=66u l=15u
xs2a sp g2a vdd vdd sg13_hv_pmos w=66u l=15u
xs1b sn g1b vdd vdd sg13_hv_pmos w=66u l=15u
xs2b sp g2b vdd vdd sg13_hv_pmos w=66u l=15u

* output cascodes, wide so that sp and sn stay low enough for the copies at ss_cold
xkp outp vbpc sp vdd sg13_hv_pmos w=200u l=1u
xkn outn vbpc sn vdd sg13_hv_pmos w=200u l=1u

* sink bias, 4 uA from vbp into a degenerated diode and a wide-swing cascode diode
xbsp bs vbp vdd vdd sg13_hv_pmos w=16u l=5u
xbsn bs bs bsd vss sg13_hv_nmos w=4u l=5u
xbsr bsd vss vss rppd w=1u l=200u
xbcp bc vbp vdd vdd sg13_hv_pmos w=16u l=5u
xbcn bc bc bcd vss sg13_hv_nmos w=1u l=5u
xbcr bcd vss vss rppd w=1u l=200u

* output sinks, degenerated: their current noise lands on the outputs in full, where the
* signal is 0.3 uA, so gm R of 2 to 3 cuts their share of the input noise. The fixed part
* is a 5:1 copy of the sink bias (20 uA), below the PMOS side at every corner so that
* the outputs cannot rest low with the loop cut off, the trimmed part has its own resistor so that
* the loop's current cannot starve the fixed part.
xfp fp bs dp vss sg13_hv_nmos w=20u l=5u
xfn fn bs dn vss sg13_hv_nmos w=20u l=5u
xrdp dp vss vss rppd w=1u l=40u
xrdn dn vss vss rppd w=1u l=40u
xqp fp cmc dqp vss sg13_hv_nmos w=20u l=5u
xqn fn cmc dqn vss sg13_hv_nmos w=20u l=5u
xrqp dqp vss vss rppd w=1u l=80u
xrqn dqn vss vss rppd w=1u l=80u
xhp outp bc fp vss sg13_hv_nmos w=60u l=1u
xhn outn bc fn vss sg13_hv_nmos w=60u l=1u

* common-mode Miller compensation, 0.86 pF from each output to cmc with a 32 kOhm zero
* resistor; differential signals cancel at cmc, so they leave the integration alone
xccp outp ccp cap_cmim w=24u l=24u
xrzp ccp cmc vss rppd w=1u l=120u
xccn outn ccn cap_cmim w=24u l=24u
xrzn ccn cmc vss rppd w=1u l=120u

* precharge switches to the replica levels; PMOS, because the gates sit near 2.2 V
xipn preb pre vss vss sg13_hv_nmos w=0.5u l=0.5u
xipp preb pre vdd vdd sg13_hv_pmos w=1u l=0.5u
xwa1 g1a preb vsqa vdd sg13_hv_pmos w=8u l=0.5u
xwa2 g2a preb vsqa vdd sg13_hv_pmos w=8u l=0.5u
xwb1 g1b preb vsqb vdd sg13_hv_pmos w=8u l=0.5u
xwb2 g2b preb vsqb vdd sg13_hv_pmos w=8u l=0.5u

* output short during precharge, so the integrator starts from zero
xwo outp pre outn vss sg13_hv_nmos w=4u l=0.5u

* power-down: sink drains to vss, since sinks and cascodes are all off then
xien enb en vss vss sg13_hv_nmos w=0.5u l=0.5u
xiep enb en vdd vdd sg13_hv_pmos w=1u l=0.5u
xpfp fp enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xpfn fn enb vss vss sg13_hv_nmos w=0.5u l=0.5u

* power-down: pair sources, square-root gates and the copies' drains to vdd, sink bias diodes to
* vss, so that no node rests on leakage alone; at -40 C the extracted core's power-down operating
* point did not converge without them
xusa sa en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xusb sb en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xug1a g1a en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xug2a g2a en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xug1b g1b en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xug2b g2b en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xusp sp en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xusn sn en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xdbs bs enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xdbc bc enb vss vss sg13_hv_nmos w=0.5u l=0.5u

.ends
