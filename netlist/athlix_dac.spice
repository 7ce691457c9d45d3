* athlix_dac feedback DAC
.subckt athlix_dac q qb vbn vbnc op1 on1 op2 on2 en vdd vss

* Each tail copies the 1 uA vbn reference diode (1 um by 5 um) at equal length. The widths are
* trimmed from 2.4 and 3.0 um for the narrow-width effect of the 1 um reference.
* The cascodes run near weak inversion, so the tail keeps 0.35 to 0.48 V across it, and 2 um length
* gives about 1.6 GOhm at a conducting output.
* Minimum switches keep the shared drain node small, since its charge moves between op and on
* whenever they sit at different voltages.

* tail 1, 2.4 uA
xt1 t1 vbn vss vss sg13_hv_nmos w=2.34u l=5u
xc1 c1 vbnc t1 vss sg13_hv_nmos w=4u l=2u
xsp1 op1 q c1 vss sg13_hv_nmos w=0.3u l=0.45u
xsn1 on1 qb c1 vss sg13_hv_nmos w=0.3u l=0.45u

* tail 2, 3.0 uA
xt2 t2 vbn vss vss sg13_hv_nmos w=2.9u l=5u
xc2 c2 vbnc t2 vss sg13_hv_nmos w=5u l=2u
xsp2 op2 q c2 vss sg13_hv_nmos w=0.3u l=0.45u
xsn2 on2 qb c2 vss sg13_hv_nmos w=0.3u l=0.45u

* power-down: tail-to-cascode nodes to vss, since tail and cascode are both off then
xien enb en vss vss sg13_hv_nmos w=0.5u l=0.5u
xiep enb en vdd vdd sg13_hv_pmos w=1u l=0.5u
xpt1 t1 enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xpt2 t2 enb vss vss sg13_hv_nmos w=0.5u l=0.5u

* wire loads
cwenb enb vss 3f
cwt1 t1 vss 2f
cwc1 c1 vss 3f
cwt2 t2 vss 2f
cwc2 c2 vss 3f
.ends
