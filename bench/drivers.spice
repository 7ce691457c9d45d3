* Bench drivers for clock and enable
* An inverter pair of the kit's devices on vdd, so that every pin it feeds sees a real source with
* real edges. The second stage gives about 1 ns edges into the 60 fF of two modulators' clock or
* enable pins; ab is the inverted input, for a bench switch that must open with the pin.
.subckt bench_driver a ab y vdd vss
xn1 ab a vss vss sg13_hv_nmos w=1u l=0.45u
xp1 ab a vdd vdd sg13_hv_pmos w=2u l=0.4u
xn2 y ab vss vss sg13_hv_nmos w=3u l=0.45u
xp2 y ab vdd vdd sg13_hv_pmos w=6u l=0.4u

* wire load on the inner node; without it ngspice stopped there on 'timestep too small'
cwab ab vss 20f
.ends
