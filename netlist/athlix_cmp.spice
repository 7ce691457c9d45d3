* athlix_cmp comparator
.subckt athlix_cmp inp inn clk en q qb vdd vss

* invert en
xenbn enb en vss vss sg13_hv_nmos w=0.3u l=0.45u
xenbp enb en vdd vdd sg13_hv_pmos w=0.3u l=0.4u

* Synchronise en to the falling clk edge (master open while clk is high, slave while low), so the
* gated clock starts with whole pulses only. Only the sets are clocked. en low resets both latches
* by itself, so they reach the power-down state with the clock running, stopped high or stopped low.
* en falling while clk is high therefore ends that ck pulse early, but q and qb are forced by the
* same edge and the cut decision never reaches them. Every gate that clk reaches keeps its static
* input next to the output, so a running clk draws nothing from vdd in power-down. Minimum devices
* throughout, as nothing here is timed.

* master set, active low
xmsn1 msn en msm vss sg13_hv_nmos w=0.3u l=0.45u
xmsn2 msm clk vss vss sg13_hv_nmos w=0.3u l=0.45u
xmsp1 msn en vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xmsp2 msn clk vdd vdd sg13_hv_pmos w=0.3u l=0.4u

* master latch, reset by en low
xman1 m msn mam vss sg13_hv_nmos w=0.3u l=0.45u
xman2 mam mb vss vss sg13_hv_nmos w=0.3u l=0.45u
xmap1 m msn vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xmap2 m mb vdd vdd sg13_hv_pmos w=0.3u l=0.4u
* xmbn1 and xmbp1 take en in place of a clocked reset gate, so the master resets without a clock edge
xmbn1 mb en mbm vss sg13_hv_nmos w=0.3u l=0.45u
xmbn2 mbm m vss vss sg13_hv_nmos w=0.3u l=0.45u
xmbp1 mb en vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xmbp2 mb m vdd vdd sg13_hv_pmos w=0.3u l=0.4u

* slave set, active high
xssn1 ss clk vss vss sg13_hv_nmos w=0.3u l=0.45u
xssn2 ss mb vss vss sg13_hv_nmos w=0.3u l=0.45u
xssp1 ssm mb vdd vdd sg13_hv_pmos w=0.6u l=0.4u
xssp2 ss clk ssm vdd sg13_hv_pmos w=0.6u l=0.4u

* slave latch, reset by en low
* xsqn1 and xsqp1 take enb in place of a clocked reset gate, so the slave resets without a clock edge
xsqn1 enq enb vss vss sg13_hv_nmos w=0.3u l=0.45u
xsqn2 enq enqb vss vss sg13_hv_nmos w=0.3u l=0.45u
xsqp1 sqm enb vdd vdd sg13_hv_pmos w=0.6u l=0.4u
xsqp2 enq enqb sqm vdd sg13_hv_pmos w=0.6u l=0.4u
xsbn1 enqb ss vss vss sg13_hv_nmos w=0.3u l=0.45u
xsbn2 enqb enq vss vss sg13_hv_nmos w=0.3u l=0.45u
xsbp1 sbm ss vdd vdd sg13_hv_pmos w=0.6u l=0.4u
xsbp2 enqb enq sbm vdd sg13_hv_pmos w=0.6u l=0.4u

* gate the clock
* ck drives the tail and four reset switches, about 15 fF, in well under 1 ns
xgn1 ckb enq gm vss sg13_hv_nmos w=1u l=0.45u
xgn2 gm clk vss vss sg13_hv_nmos w=1u l=0.45u
xgp1 ckb enq vdd vdd sg13_hv_pmos w=1u l=0.4u
xgp2 ckb clk vdd vdd sg13_hv_pmos w=1u l=0.4u
xckn ck ckb vss vss sg13_hv_nmos w=1u l=0.45u
xckp ck ckb vdd vdd sg13_hv_pmos w=2u l=0.4u

* StrongARM tail
xtail tail ck vss vss sg13_hv_nmos w=2u l=0.45u
* Holds the tail at vss in power-down, where it would otherwise float. The pair is then off only
* because athlix_int2 pulls its outputs, these inputs, to vss with the same en. Inputs held near
* mid-supply in power-down would draw through the pair and the reset switches.
xtpd tail enb vss vss sg13_hv_nmos w=0.3u l=0.45u

* input pair
* 4 um2 each puts the pair's threshold mismatch near 5 mV (1 sigma), half the offset budget
xin1 dp inp tail vss sg13_hv_nmos w=4u l=1u
xin2 dn inn tail vss sg13_hv_nmos w=4u l=1u

* regenerative pair
* Above minimum length, because their mismatch is divided only by the pair's gain during integration.
xln1 xp xn dp vss sg13_hv_nmos w=1.5u l=0.5u
xln2 xn xp dn vss sg13_hv_nmos w=1.5u l=0.5u
xlp1 xp xn vdd vdd sg13_hv_pmos w=1.5u l=0.5u
xlp2 xn xp vdd vdd sg13_hv_pmos w=1.5u l=0.5u

* reset switches
xrp1 dp ck vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xrp2 dn ck vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xrp3 xp ck vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xrp4 xn ck vdd vdd sg13_hv_pmos w=0.5u l=0.4u

* buffer the StrongARM outputs, held low while en is low
* xp and xn see the same gates whatever the latch holds. A NAND latch straight on xp and xn loaded the
* side it had last chosen, and a 1 mV input could not turn it over.
xspn1 sp xp vss vss sg13_hv_nmos w=0.5u l=0.45u
xspn2 sp enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xspp1 spm enb vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xspp2 sp xp spm vdd sg13_hv_pmos w=1.5u l=0.4u
xsnn1 sn xn vss vss sg13_hv_nmos w=0.5u l=0.45u
xsnn2 sn enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xsnp1 snm enb vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xsnp2 sn xn snm vdd sg13_hv_pmos w=1.5u l=0.4u

* SR latch of NOR gates, lb held low while en is low
xan1 la sp vss vss sg13_hv_nmos w=0.5u l=0.45u
xan2 la lb vss vss sg13_hv_nmos w=0.5u l=0.45u
xap1 am sp vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xap2 la lb am vdd sg13_hv_pmos w=1.5u l=0.4u
xbn1 lb sn vss vss sg13_hv_nmos w=0.5u l=0.45u
xbn2 lb la vss vss sg13_hv_nmos w=0.5u l=0.45u
xbn3 lb enb vss vss sg13_hv_nmos w=0.5u l=0.45u
xbp1 bm1 enb vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xbp2 bm2 sn bm1 vdd sg13_hv_pmos w=1.5u l=0.4u
xbp3 lb la bm2 vdd sg13_hv_pmos w=1.5u l=0.4u

* drive the DAC switches and the shifter
* The falling latch node always leads, so q and qb overlap high at each change and the DAC tails
* are never cut off (make before break). Sized for 15 fF plus the shifter in about 0.3 ns.
xqn q la vss vss sg13_hv_nmos w=1u l=0.45u
xqp q la vdd vdd sg13_hv_pmos w=2u l=0.4u
xqbn qb lb vss vss sg13_hv_nmos w=1u l=0.45u
xqbp qb lb vdd vdd sg13_hv_pmos w=2u l=0.4u

* hold the inner stack nodes in power-down
* Each of these nodes has both neighbours off while en is low, so it is tied to the rail it sits
* at. bm2 follows bm1 through xbp2, whose gate sn is held low.
xmbmpd mbm enb vss vss sg13_hv_nmos w=0.3u l=0.45u
xsqmpd sqm en vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xspmpd spm en vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xsnmpd snm en vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xbm1pd bm1 en vdd vdd sg13_hv_pmos w=0.3u l=0.4u

* The nodes between a static gate and the clock's float whenever the clock stops on the side that
* cuts them off, so they go to vss, which the clock side reaches anyway when it conducts
xmsmpd msm enb vss vss sg13_hv_nmos w=0.3u l=0.45u
xgmpd gm enb vss vss sg13_hv_nmos w=0.3u l=0.45u
xssmpd ssm enb vss vss sg13_hv_nmos w=0.3u l=0.45u

* wire loads
cwxp xp vss 2f
cwxn xn vss 2f
cwq q vss 5f
cwqb qb vss 5f
cwck ck vss 3f
.ends
