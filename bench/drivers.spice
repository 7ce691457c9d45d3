* Bench drivers for clock and enable
* An inverter pair of the kit's devices on vdd, so that every pin it feeds sees a real source with
* real edges. The second stage gives about 1 ns edges into the 60 fF of two modulators' clock or
* enable pins; ab is the inverted input, for a bench switch that must open with the pin.
.subckt bench_driver a ab y vdd vss

* channels of 0.5 um, because at the minimum lengths ngspice stopped on 'timestep too small' at
* the inner node at ff, 3.6 V, -40 C, at a different clock edge with every change of the deck
xn1 ab a vss vss sg13_hv_nmos w=1u l=0.5u
xp1 ab a vdd vdd sg13_hv_pmos w=2u l=0.5u
xn2 y ab vss vss sg13_hv_nmos w=3u l=0.5u
xp2 y ab vdd vdd sg13_hv_pmos w=6u l=0.5u

* inner node's wire load
cwab ab vss 20f
.ends
