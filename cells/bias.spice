* ---------------------------------------------------------------------------
* bias.spice - reference mirrors, cascode gates and trim replica
* ---------------------------------------------------------------------------

.subckt bias iref pbias nbias nsink nclamp vcasn vsplitn ncas pcas tunit vdd vss

* reference diode and trim step
xstep    iref   nbias  vss   rppd w=1u l=12.5u b=0                            ; IREF across it is the trim step: 0.58 to 0.76 mV a code at the output in the 100-sample trim sweep, 16 codes cover 4.1 sigma
xnref    nbias  nbias  vss   vss   sg13_hv_nmos w=10u  l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA, four times the gate area of 5u/2u for half its flicker noise

* p bias
xnpb     pbias  nbias  vss   vss   sg13_hv_nmos w=10u  l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA, as xnref
xppb     pbias  pbias  vdd   vdd   sg13_hv_pmos w=20u  l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 1 uA per um of tail width, area as xnref

* cross cascode gate, two diodes above VSS
xpcasn   vcasn  pbias  vdd   vdd   sg13_hv_pmos w=5u   l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5 uA
xncasn1  vcasn  vcasn  casnm vss   sg13_hv_nmos w=12u  l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
xncasn2  casnm  casnm  vss   vss   sg13_hv_nmos w=1u   l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; lifts vcasn so that crossc sits near the level of b

* n splitting device gate, VDD - 1 V
xnsplit  vsplitn nbias vss   vss   sg13_hv_nmos w=1u   l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 uA
xpsplit  vsplitn vsplitn vdd   vdd   sg13_hv_pmos w=2u   l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* booster cascode gates
xpncas   ncas   pbias  vdd   vdd   sg13_hv_pmos w=2u   l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA
xnncas   ncas   ncas   vss   vss   sg13_hv_nmos w=1u   l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 1 V
xnpcas   pcas   nbias  vss   vss   sg13_hv_nmos w=1u   l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 uA
xppcas   pcas   pcas   vdd   vdd   sg13_hv_pmos w=1u   l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about VDD - 1.2 V

* sink gate
xpsink   nsink  pbias  vdd   vdd   sg13_hv_pmos w=6u   l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 6 uA
xnsink   nsink  nsink  vss   vss   sg13_hv_nmos w=8u   l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; a third of one sink

* starve clamp gate, one mirror diode at a sixth of its current above a clamp replica
xpcl     nclamp pbias  vdd   vdd   sg13_hv_pmos w=1u   l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1 uA
xcl1     nclamp nclamp clm   vss   sg13_hv_nmos w=10u  l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; same as the clamps
xcl2     clm    clm    vss   vss   sg13_hv_nmos w=3u   l=1.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; tracks the mirror nodes over the corners

* trim replica of the input pair
xrtail   rtail  pbias  vdd   vdd   sg13_hv_pmos w=12u  l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; an eighth of the pair's tail
xrin1    rd1    iref   rtail rtail sg13_hv_pmos w=12u  l=5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; a quarter of the input pair at its current density and length
xrin2    tunit  nbias  rtail rtail sg13_hv_pmos w=12u  l=5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xrdiode  rd1    rd1    vss   vss   sg13_hv_nmos w=16u  l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 128 um2: the step spread 5.3 % sigma in the trim sweep, 19 % at 4u/2u
xrmirror tunit  rd1    vss   vss   sg13_hv_nmos w=16u  l=8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; leaves gm times the step for the unit diode
xunit    tunit  tunit  vss   vss   sg13_hv_nmos w=16u  l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 16 trim units

.ends bias
