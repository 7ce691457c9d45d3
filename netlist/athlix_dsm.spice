* athlix_dsm second-order modulator
* CIFB loop: q = 1 pulls Id1 out of v1p and Id2 out of v2p, so both feedbacks subtract.
.subckt athlix_dsm inp inn clk en iref dout clk_l en_l vdd vddl vss
xbias iref en vbn vbnc vbp vbpc vsqa vsqb vcm pre vdd vss athlix_bias
xint1 inp inn v1p v1n vcm vbn vbnc vbp vbpc vsqa vsqb pre en vdd vss athlix_int1
xint2 v1p v1n v2p v2n vcm vbn vbnc vbp vbpc pre en vdd vss athlix_int2
xcmp v2p v2n clk en q qb vdd vss athlix_cmp
xdac q qb vbd vbnc v1p v1n v2p v2n en vdd vss athlix_dac

* DAC currents that follow gm1 over temperature, so the conversion gain holds
xgain vbn vbp en vbd vdd vss athlix_gain

* level shifters to the 1.2 V logic
xlsd q dout vddl vss athlix_lsdn
xlsc clk clk_l vddl vss athlix_lsdn
xlse en en_l vddl vss athlix_lsdn

* wire loads between blocks
cwv1p v1p vss 30f
cwv1n v1n vss 30f
cwv2p v2p vss 30f
cwv2n v2n vss 30f
cwq q vss 20f
cwqb qb vss 20f
cwvcm vcm vss 30f
cwvbd vbd vss 20f
cwpre pre vss 30f
.ends
