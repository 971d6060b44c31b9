* ---------------------------------------------------------------------------
* offset_buffer.spice - small buffer hierarchy for the offset breakdown tests
* ---------------------------------------------------------------------------

.subckt ota inp inn a b vdd vss
xin1     a      inp    tail  tail  sg13_hv_pmos w=48u l=5u ng=8
xin2     b      inn    tail  tail  sg13_hv_pmos w=48u
+ l=5u ng=8
xrefa_bot v1n   a      vss   vss   sg13_hv_nmos w=3u l=1.5u ng=1 ; triode
.ends ota

.subckt booster_lower inp inn vdd vss
xload1   d1     d1     vss   vss   sg13_hv_nmos w=5u l=2u ng=1
xcomp    d1     vss    cap_cmim w=18u l=18u
.ends booster_lower

.subckt trim_dac a vdd vss
xunit0   src0   tunit  vss   vss   sg13_hv_nmos w=1u l=4u ng=1
.ends trim_dac

.subckt buffer inp inn a b vdd vss
xota     inp inn a b vdd vss ota
xlower   a b vdd vss booster_lower
xtrim    a vdd vss trim_dac
.ends buffer
