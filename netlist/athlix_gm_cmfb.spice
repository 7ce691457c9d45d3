* athlix_gm_cmfb first integrator common-mode feedback
* Two difference pairs against vcm load the outputs with gates only, so the integrator keeps its DC
* gain. The sensed current is mirrored onto cmc against a fixed sink, so cmc is a high-impedance
* first stage and the core's output sinks the second. The Miller caps from each output to cmc that set the
* dominant pole sit in athlix_gm_core.
.subckt athlix_gm_cmfb outp outn vcm cmc vbn en vdd vss

* sense pairs, 2 uA tails
xt1 s1 vbn vss vss sg13_hv_nmos w=2u l=5u
xt2 s2 vbn vss vss sg13_hv_nmos w=2u l=5u
xma x outp s1 vss sg13_hv_nmos w=4u l=2u
xmb vdd vcm s1 vss sg13_hv_nmos w=4u l=2u
xmc x outn s2 vss sg13_hv_nmos w=4u l=2u
xmd vdd vcm s2 vss sg13_hv_nmos w=4u l=2u

* mirror onto cmc against a 2 uA sink
xdx x x vdd vdd sg13_hv_pmos w=8u l=2u
xmx cmc x vdd vdd sg13_hv_pmos w=8u l=2u
xkc cmc vbn vss vss sg13_hv_nmos w=2u l=5u

* power-down: cmc, the sense sources and the integrator outputs to vss
xien enb en vss vss sg13_hv_nmos w=0.5u l=0.5u
xiep enb en vdd vdd sg13_hv_pmos w=1u l=0.5u
xpd cmc enb vss vss sg13_hv_nmos w=1u l=0.5u
xps1 s1 enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xps2 s2 enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xpop outp enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xpon outn enb vss vss sg13_hv_nmos w=0.5u l=0.5u

* wire loads
cws1 s1 vss 5f
cws2 s2 vss 5f
cwx x vss 10f
cwcmc cmc vss 20f
cwenb enb vss 5f
.ends
