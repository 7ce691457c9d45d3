* athlix_bias bias distribution
* Units follow the 1 uA references: an NMOS of w=1u l=5u at vbn and a PMOS of w=4u l=5u at vbp each
* carry 1 uA, so every block scales W for its own current.
.subckt athlix_bias iref en vbn vbnc vbp vbpc vsqa vsqb vcm pre vdd vss

* enable inverter
xien enb en vss vss sg13_hv_nmos w=1u l=0.5u
xiep enb en vdd vdd sg13_hv_pmos w=2u l=0.5u

* vbn master, 5 uA from iref in five 1 um fingers like the unit, filtered onto the line
xmn iref iref vss vss sg13_hv_nmos w=5u l=5u ng=5
xsn iref enb vss vss sg13_hv_nmos w=1u l=0.5u
xrn iref vbn vss rppd w=1u l=20u
xsnl vbn enb vss vss sg13_hv_nmos w=1u l=0.5u

* vbp, 5 uA pulled from a w=20u diode
xnp vbp vbn vss vss sg13_hv_nmos w=5u l=5u ng=5
xmp vbp vbp vdd vdd sg13_hv_pmos w=20u l=5u ng=5
xsp vbp en vdd vdd sg13_hv_pmos w=1u l=0.5u

* vbpc, 2 uA into a weak diode 0.9 V of overdrive deep
xnpc vbpc vbn vss vss sg13_hv_nmos w=2u l=5u ng=2
xmpc vbpc vbpc vdd vdd sg13_hv_pmos w=2u l=10u ng=2
xspc vbpc en vdd vdd sg13_hv_pmos w=1u l=0.5u

* vbnc, 2 uA into a weak diode
xpnc vbnc vbp vdd vdd sg13_hv_pmos w=8u l=5u ng=2
xmnc vbnc vbnc vss vss sg13_hv_nmos w=1u l=10u ng=2
xsnc vbnc enb vss vss sg13_hv_nmos w=1u l=0.5u

* vcm, vdd/2 from two rhigh halves of about 356 kOhm each (4.6 uA at 3.3 V), cut in power-down
xsvcm vt enb vdd vdd sg13_hv_pmos w=2u l=0.5u
xrv1 vt vcm vdd rhigh w=0.5u l=110u
xrv2 vcm vss vss rhigh w=0.5u l=110u

* replica levels of the square-root gates during pre, at ten times the quiescent diode current
* so that they pull the large gates down within the pulse; pulled to vdd between pulses. The sinks
* are switched at their gates, because a drain switch let the drain fall to vss as pre ended and
* kicked vbn down by 86 mV at ff_hot, which held the first integrator's common mode out for another
* 0.5 us. The pass opens on pre before the inverted pre closes the pull-down, so vbn never sees it.
xrra vdd ra vdd rppd w=1u l=12.3u
xdra vsqa vsqa ra ra sg13_hv_pmos w=220u l=5u
xkra vsqa kga vss vss sg13_hv_nmos w=50u l=5u
xgka kga pre vbn vss sg13_hv_nmos w=2u l=0.5u
xzka kga preb vss vss sg13_hv_nmos w=1u l=0.5u
xura vsqa pre vdd vdd sg13_hv_pmos w=1u l=0.5u
xrrb vdd rb vdd rppd w=1u l=8.26u
xdrb vsqb vsqb rb rb sg13_hv_pmos w=220u l=5u
xkrb vsqb kgb vss vss sg13_hv_nmos w=50u l=5u
xgkb kgb pre vbn vss sg13_hv_nmos w=2u l=0.5u
xzkb kgb preb vss vss sg13_hv_nmos w=1u l=0.5u
xurb vsqb pre vdd vdd sg13_hv_pmos w=1u l=0.5u

* pre inverted for the sinks' gate pull-downs; pre is low in power-down, so they hold the gates low
xpbn preb pre vss vss sg13_hv_nmos w=0.5u l=0.5u
xpbp preb pre vdd vdd sg13_hv_pmos w=1u l=0.5u

* pre pulse of about 1.8 us: 1.5 uA from vbp charges 1 pF, so the pulse follows the reference,
* not the temperature of a resistor, and it outlasts the bias lines' start so that the replicas
* act on settled currents. en low discharges the capacitor at once, so every enable gives a
* full pulse.
xstm tm vbp vdd vdd sg13_hv_pmos w=6u l=5u ng=2
xctm tm vss cap_cmim w=26u l=26u
xrst tm enb vss vss sg13_hv_nmos w=2u l=0.5u
xi1n tb tm vss vss sg13_hv_nmos w=0.5u l=2u
xi1p tb tm vdd vdd sg13_hv_pmos w=1u l=2u
xi2n td tb vss vss sg13_hv_nmos w=1u l=0.5u
xi2p td tb vdd vdd sg13_hv_pmos w=2u l=0.5u
xnr1 pre enb vss vss sg13_hv_nmos w=2u l=0.5u
xnr2 pre td vss vss sg13_hv_nmos w=2u l=0.5u
xnr3 nrm enb vdd vdd sg13_hv_pmos w=8u l=0.5u
xnr4 pre td nrm vdd sg13_hv_pmos w=8u l=0.5u

* wire loads
cwiref iref vss 20f
cwvbn vbn vss 50f
cwvbp vbp vss 50f
cwvbpc vbpc vss 50f
cwvbnc vbnc vss 50f
cwvcm vcm vss 50f
cwpre pre vss 50f
cwvsqa vsqa vss 20f
cwvsqb vsqb vss 20f
cwenb enb vss 5f
cwtb tb vss 5f
cwtd td vss 5f
cwpreb preb vss 5f
.ends
