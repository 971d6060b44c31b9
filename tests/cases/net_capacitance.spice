* ---------------------------------------------------------------------------
* net_capacitance.spice - small extracted cell with wiring capacitors
* ---------------------------------------------------------------------------
.subckt other a b
Cx a b 1e-12
.ends other

.subckt buffer a b vss
X0 a a vss vss sg13_hv_nmos w=1u l=1u
Cw0 a b 2e-15
Cw1 a vss 10f
Cw2 b vss 3.5e-15
Cw3 vss a 1e-15
Cw4 b b 5e-15
.ends buffer
