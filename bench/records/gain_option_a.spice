* athlix_gain_option_a constant-transconductance bias, prototype
* Branch 1 is an NMOS diode under a PMOS diode, hanging from node top. Branch 2 stands beside it
* with four times wider copies of both under a rppd R. The feed into top is twice the branch-2
* current, so both branches carry the same current I and, with I = K (Vgs - Vt)^2,
*   sqrt(I) R = (1 - 1/sqrt(4)) (1/sqrt(Kn) + 1/sqrt(Kp)).
* The thresholds cancel and I ~ 1/(K R^2) with K near sqrt(Kn Kp), so the core's gm1 ~ 1/R.
* At tt 27 C the cell runs 5 uA, and vbn and vbp carry the units of athlix_bias (1 uA in an NMOS
* of w=1u l=5u at vbn and in a PMOS of w=4u l=5u at vbp).
* Note that I spans 1.70 times from -40 to 125 C at tt, not the 1.82 that would hold g flat, since
* the wide devices of branch 2 sit near moderate inversion. Deeper inversion would cost xp4 its
* headroom at 3.0 V and 125 C (0.19 V left now).
.subckt athlix_gain_option_a en vbn vbp vdd vss

* enable inverter
xien enb en vss vss sg13_hv_nmos w=1u l=0.5u
xiep enb en vdd vdd sg13_hv_pmos w=2u l=0.5u

* branch 1 at the core's current densities, so that gm/I follows the core's own: the NMOS has
* the input pair's W/L and the PMOS is a square-root diode, both at IP/2 when the cell runs 5 uA
xn1 gn1 gn1 vss vss sg13_hv_nmos w=4u l=21.2u
xp1 gn1 gn1 top top sg13_hv_pmos w=66u l=15u

* branch 2, the same devices four times over, under R = 0.5 (Vovn + Vovp) / I (107 kOhm)
xr top rtop vss rppd w=1u l=417u
xp2 gn2 gn2 rtop rtop sg13_hv_pmos w=264u l=15u ng=4
xn2 gn2 gn2 vss vss sg13_hv_nmos w=16u l=21.2u ng=4

* branch-2 current onto the vbp diode, which is the vbp line itself (5 uA in five vbp units)
xn3 vbp gn2 vss vss sg13_hv_nmos w=16u l=21.2u ng=4
xp3 vbp vbp vdd vdd sg13_hv_pmos w=20u l=5u ng=5

* feed into top, twice the branch-2 current, so that branch 1 takes the other half. The loop
* gain is 2 g2 / (g1 + g2), near 0.8, because R lowers the conductance g2 of branch 2.
xp4 top vbp vdd vdd sg13_hv_pmos w=40u l=5u ng=10

* vbn master, 5 uA into five vbn units, filtered onto the line as in athlix_bias
xp5 nref vbp vdd vdd sg13_hv_pmos w=20u l=5u ng=5
xn5 nref nref vss vss sg13_hv_nmos w=5u l=5u ng=5
xrn nref vbn vss rppd w=1u l=20u

* start-up: kick pulls vbp down while branch 1 is off. xsn, a copy of xn1, overpowers the weak
* pull-up (0.5 to 1.5 uA) as soon as branch 1 conducts, and kick then rests below 70 mV.
* The kick briefly lifts the lines to 3.3 times their final current at tt (4.7 at ss, -40 C).
xsu kick enb vdd vdd sg13_hv_pmos w=0.5u l=50u
xsn kick gn1 vss vss sg13_hv_nmos w=4u l=21.2u
xst vbp kick vss vss sg13_hv_nmos w=0.5u l=5u

* power-down: vbp to vdd, diode gates and kick to vss
xdp vbp en vdd vdd sg13_hv_pmos w=1u l=0.5u
xdn1 gn1 enb vss vss sg13_hv_nmos w=1u l=0.5u
xdn2 gn2 enb vss vss sg13_hv_nmos w=1u l=0.5u
xdnr nref enb vss vss sg13_hv_nmos w=1u l=0.5u
xdk kick enb vss vss sg13_hv_nmos w=1u l=0.5u

* wire loads
cwtop top vss 20f
cwvbp vbp vss 50f
cwvbn vbn vss 50f
cwkick kick vss 5f
cwenb enb vss 5f
.ends
