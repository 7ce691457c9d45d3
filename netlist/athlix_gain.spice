* athlix_gain
.subckt athlix_gain vbn vbp en vbd vdd vss
xien enb en vss vss sg13_hv_nmos w=1u l=0.5u
xiep enb en vdd vdd sg13_hv_pmos w=2u l=0.5u
* nmos squarer
xcn an vbp vdd vdd sg13_hv_pmos w=8u l=5u ng=2
xr1n an cn vss rppd w=1u l=420u
xr2n cn bn vss rppd w=1u l=420u
xm0n bn cn vss vss sg13_hv_nmos w=8u l=20u ng=2
xmpn dn an vss vss sg13_hv_nmos w=4u l=20u ng=1
xmmn dn bn vss vss sg13_hv_nmos w=4u l=20u ng=1
xsn dn vbp vdd vdd sg13_hv_pmos w=8u l=5u ng=2
xdn dn dn vdd vdd sg13_hv_pmos w=4u l=10u
xon vbd dn vdd vdd sg13_hv_pmos w=4u l=10u
* pmos squarer
xm0p bp cp vdd vdd sg13_hv_pmos w=32u l=20u ng=2
xr1p bp cp vss rppd w=1u l=420u
xr2p cp ap vss rppd w=1u l=420u
xkp ap vbn vss vss sg13_hv_nmos w=2u l=5u ng=2
xmpp vbd ap vdd vdd sg13_hv_pmos w=16u l=20u ng=1
xmmp vbd bp vdd vdd sg13_hv_pmos w=16u l=20u ng=1
xsp vbd vbn vss vss sg13_hv_nmos w=2u l=5u ng=2
* output diode
xd vbd vbd vss vss sg13_hv_nmos w=2u l=5u ng=2
* power-down
xpan an enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xpdn dn en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xpap ap en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xpvbd vbd enb vss vss sg13_hv_nmos w=0.5u l=0.5u
* wire loads
cwenb enb vss 3f
cwan an vss 3f
cwcn cn vss 3f
cwbn bn vss 3f
cwdn dn vss 3f
cwap ap vss 3f
cwcp cp vss 3f
cwbp bp vss 3f
cwvbd vbd vss 10f
.ends
