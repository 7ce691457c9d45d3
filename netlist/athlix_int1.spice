* athlix_int1 first integrator
.subckt athlix_int1 inp inn outp outn vcm vbn vbnc vbp vbpc vsqa vsqb pre en vdd vss
xcore inp inn outp outn cmc vbn vbnc vbp vbpc vsqa vsqb pre en vdd vss athlix_gm_core
xcmfb outp outn vcm cmc vbn en vdd vss athlix_gm_cmfb

* C1 = 12.2 pF floating, nine 30 x 30 um units
xc1 outp outn cap_cmim w=30u l=30u
xc2 outp outn cap_cmim w=30u l=30u
xc3 outp outn cap_cmim w=30u l=30u
xc4 outp outn cap_cmim w=30u l=30u
xc5 outp outn cap_cmim w=30u l=30u
xc6 outp outn cap_cmim w=30u l=30u
xc7 outp outn cap_cmim w=30u l=30u
xc8 outp outn cap_cmim w=30u l=30u
xc9 outp outn cap_cmim w=30u l=30u
.ends
