* ---------------------------------------------------------------------------
* booster_lower.spice - PMOS-input booster of the NMOS cascode
* ---------------------------------------------------------------------------

.subckt booster_lower inp inn out pbias nbias ncas vdd vss

* tail and input pair
xtail    tail  pbias  vdd   vdd   sg13_hv_pmos w=8u   l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8 uA
xin1     d1    inp    tail  vdd   sg13_hv_pmos w=40u  l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u ; 0.7 mV sigma; bulk at vdd raises Vth so the pair stays saturated with inputs at 0.1 V
xin2     d2    inn    tail  vdd   sg13_hv_pmos w=40u  l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* cascoded diode loads
xload1   lsrc1 d1     vss   vss   sg13_hv_nmos w=4u   l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; low Vgs for the pair's headroom
xlcas1   d1    ncas   lsrc1 vss   sg13_hv_nmos w=8u   l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same drain voltage as the output device
xload2   lsrc2 d2     vss   vss   sg13_hv_nmos w=4u   l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlcas2   d2    ncas   lsrc2 vss   sg13_hv_nmos w=8u   l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cross mirror
xcross   csrc  d2     vss   vss   sg13_hv_nmos w=4u   l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xccas    cross ncas   csrc  vss   sg13_hv_nmos w=8u   l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpref    cross cross  vdd   vdd   sg13_hv_pmos w=4u   l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pull-up, regulated cascode
xpout    psrc  cross  vdd   vdd   sg13_hv_pmos w=4u   l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4 uA
xpcas    out   preg   psrc  vdd   sg13_hv_pmos w=8u   l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpboost  preg  psrc   vdd   vdd   sg13_hv_pmos w=4u   l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; single-transistor booster
xpload   preg  nbias  vss   vss   sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1 uA

* pull-down, plain cascode
xnout    nsrc  d1     vss   vss   sg13_hv_nmos w=4u   l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4 uA
xncas    out   ncas   nsrc  vss   sg13_hv_nmos w=8u   l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; no room below 0.75 V for a regulated cascode

* compensation
xcomp    out   vss    cap_cmim w=14u l=14u                                   ; 0.3 pF puts the loop near 13 MHz, 1.5 times the hold loop

.ends booster_lower
