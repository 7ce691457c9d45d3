* athlix_gain DAC bias that tracks the transconductor
* The first integrator's gm1 follows the carrier mobility, so this cell makes the DAC current
* follow it too. Two square-law halves, one NMOS and one PMOS, each give about K V^2 with V a 2 uA
* copy of iref times an rppd. In each half a chain current runs through two equal resistors into
* the drain of a diode whose gate sits at the chain's middle, so the pair's gates sit V above and
* V below the diode's gate. In the square law the pair's summed current exceeds twice the
* diode's unit current by K V^2, whatever the threshold, and a copy of that unit current is
* subtracted. The halves add at vbd in about equal parts. The NMOS half falls a little slower and
* the PMOS half (whose low side runs in weak inversion) a little faster than gm1 over temperature,
* and their sum tracks it within 0.2%. With iref = 1.2 V over an rppd, g = gm1 0.4 V / Id1 becomes
* a ratio of rppd resistors. The chain copies are cascoded to about one gate-source voltage from
* their rails, as their masters in athlix_bias are, so V holds over supply and temperature.
.subckt athlix_gain vbn vbp en vbd vdd vss

* enable inverter
xien enb en vss vss sg13_hv_nmos w=1u l=0.5u
xiep enb en vdd vdd sg13_hv_pmos w=2u l=0.5u

* cascode gate for the NMOS chain sinks, two unit diodes at 1 uA from vbp, so the cascoded
* drains sit near vbn like the master's drain
xbcp ncas vbp vdd vdd sg13_hv_pmos w=4u l=5u
xbcu ncas ncas ncasm vss sg13_hv_nmos w=1u l=5u
xbcl ncasm ncasm vss vss sg13_hv_nmos w=1u l=5u

* cascode gate for the PMOS chain sources, two vbp-sized diodes at 1 uA from vbn
xbpn pcas vbn vss vss sg13_hv_nmos w=1u l=5u
xbpu pcasm pcasm vdd vdd sg13_hv_pmos w=4u l=5u
xbpl pcas pcas pcasm vdd sg13_hv_pmos w=4u l=5u

* NMOS half reference, 2 uA from vbn in two unit fingers into a local PMOS diode of two vbp-unit
* fingers. It is taken from vbn, because vbp moves by 0.7% over the supply range.
xnrs nsnk vbn vss vss sg13_hv_nmos w=2u l=5u ng=2
xnrc pmir ncas nsnk vss sg13_hv_nmos w=4u l=2u
xnrd pmir pmir vdd vdd sg13_hv_pmos w=8u l=5u ng=2

* NMOS chain source, a 2 uA copy of the local diode, with a wide short cascode near weak inversion
xnsrc nsrc pmir vdd vdd sg13_hv_pmos w=8u l=5u ng=2
xnsrcc nhi pcas nsrc vdd sg13_hv_pmos w=8u l=2u

* NMOS chain, 115 kOhm each way, so V = 0.23 V at 2 uA
xrnh nhi nmid vss rppd w=1u l=445u
xrnl nmid nlo vss rppd w=1u l=445u

* NMOS diode, two 1.75u by 10u units at 1 uA each. Their overdrive of 0.39 V sets the NMOS half's
* temperature slope. The drain sits V below the gate, still well in saturation.
xnd nlo nmid vss vss sg13_hv_nmos w=3.5u l=10u ng=2

* NMOS pair, one unit at +V and one at -V, together 2 uA plus Kn V^2 (0.94 uA)
xnp nsum nhi vss vss sg13_hv_nmos w=1.75u l=10u
xnm nsum nlo vss vss sg13_hv_nmos w=1.75u l=10u

* subtraction of two units' current, a 2 uA copy beside the chain source
xnsub nsum pmir vdd vdd sg13_hv_pmos w=8u l=5u ng=2

* NMOS half onto vbd, a 1:1 mirror of 10 um length, because the copy's drain sits 1.1 V lower
xnsd nsum nsum vdd vdd sg13_hv_pmos w=4u l=10u
xnso vbd nsum vdd vdd sg13_hv_pmos w=4u l=10u

* PMOS chain sink, 2 uA from vbn in two unit fingers, cascoded
xpsnk psnk vbn vss vss sg13_hv_nmos w=2u l=5u ng=2
xpsnkc plo ncas psnk vss sg13_hv_nmos w=4u l=2u

* PMOS chain, 131 kOhm each way, so V = 0.26 V at 2 uA
xrph phi pmid vss rppd w=1u l=504u
xrpl pmid plo vss rppd w=1u l=504u

* PMOS diode, four 3u by 5u units at 0.5 uA each. The low overdrive (0.2 V) steepens the PMOS
* half's temperature slope to complement the NMOS half.
xpd phi pmid vdd vdd sg13_hv_pmos w=12u l=5u ng=4

* PMOS pair, one unit at -V and one at +V, straight into vbd (2.1 uA together)
xpp vbd plo vdd vdd sg13_hv_pmos w=3u l=5u
xpm vbd phi vdd vdd sg13_hv_pmos w=3u l=5u

* subtraction of two units' current (1 uA), a unit vbn finger at vbd
xpsub vbd vbn vss vss sg13_hv_nmos w=1u l=5u

* output diode, two fingers like the vbn master at 1 uA each, so the DAC tails' widths hold
xout vbd vbd vss vss sg13_hv_nmos w=2u l=5u ng=2

* power-down: every chain, cascode and diode node to its own rail, vbd to vss
xenh nhi enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xensn nsnk enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xenps psnk enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xennc ncas enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xenncm ncasm enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xenbd vbd enb vss vss sg13_hv_nmos w=0.5u l=0.5u
xenns nsrc en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xennu nsum en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xenpm pmir en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xenpl plo en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xenpc pcas en vdd vdd sg13_hv_pmos w=0.5u l=0.5u
xenpcm pcasm en vdd vdd sg13_hv_pmos w=0.5u l=0.5u

* wire loads
cwenb enb vss 3f
cwncas ncas vss 3f
cwncasm ncasm vss 2f
cwpcas pcas vss 3f
cwpcasm pcasm vss 2f
cwnsnk nsnk vss 2f
cwpmir pmir vss 3f
cwnsrc nsrc vss 2f
cwnhi nhi vss 3f
cwnmid nmid vss 3f
cwnlo nlo vss 3f
cwnsum nsum vss 3f
cwpsnk psnk vss 2f
cwphi phi vss 3f
cwpmid pmid vss 3f
cwplo plo vss 3f
cwvbd vbd vss 10f
.ends
