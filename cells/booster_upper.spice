* ---------------------------------------------------------------------------
* booster_upper.spice - NMOS-input booster of the PMOS cascode
* ---------------------------------------------------------------------------

.subckt booster_upper inp inn out nbias pbias pcas vdd vss

* tail and input pair
xtail    tail  nbias  vss   vss   sg13_hv_nmos w=8u   l=2u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u ; 16 uA, more pair gm for the same node capacitance
xin1     d1    inp    tail  vss   sg13_hv_nmos w=20u  l=4u   ng=2 as=6.8p   ad=3.8p   ps=41.36u pd=20.76u ; bulk at vss keeps the pair saturated with inputs at VDD - 0.1 V
xin2     d2    inn    tail  vss   sg13_hv_nmos w=20u  l=4u   ng=2 as=6.8p   ad=3.8p   ps=41.36u pd=20.76u ; its gate sets the pole at V2p, the cascode source

* cascoded diode loads
xload1   lsrc1 d1     vdd   vdd   sg13_hv_pmos w=8u   l=1u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u ; low Vsg for the pair's headroom at ss_cold; longer loads cost booster margin
xlcas1   d1    pcas   lsrc1 vdd   sg13_hv_pmos w=16u  l=1u   ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u ; same drain voltage as the output device
xload2   lsrc2 d2     vdd   vdd   sg13_hv_pmos w=8u   l=1u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
xlcas2   d2    pcas   lsrc2 vdd   sg13_hv_pmos w=16u  l=1u   ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u

* cross mirror
xcross   csrc  d2     vdd   vdd   sg13_hv_pmos w=8u   l=1u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u ; matches xload2
xccas    cross pcas   csrc  vdd   sg13_hv_pmos w=16u  l=1u   ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u
xnref    cross cross  vss   vss   sg13_hv_nmos w=4u   l=3u   ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; gm/I near 5 and 12 um2 keep its share of the booster offset small

* pull-down, regulated cascode
xnout    nsrc  cross  vss   vss   sg13_hv_nmos w=4u   l=3u   ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; 8 uA, matches xnref
xncas    out   nreg   nsrc  vss   sg13_hv_nmos w=8u   l=1u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
xnboost  nreg  nsrc   vss   vss   sg13_hv_nmos w=2u   l=1u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  ; single-transistor booster
xnload   nreg  pbias  vdd   vdd   sg13_hv_pmos w=1u   l=2u   ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; 1 uA

* pull-up, plain cascode
xpout    psrc  d1     vdd   vdd   sg13_hv_pmos w=8u   l=1u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u ; 8 uA, matches xload1
xpcas    out   pcas   psrc  vdd   sg13_hv_pmos w=16u  l=1u   ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u ; no room above VDD - 0.75 V for a regulated cascode

* compensation
xcomp    out   vss    cap_cmim w=15u l=15u                                          ; 0.34 pF puts the loop near 12 MHz at tt, twice the hold loop

* output clamp
* While the output falls, the mirror side above the PMOS cascode starves and
* the booster drives gp toward VDD (1.78 to 2.51 V at ss_cold), and gp came
* back 80 to 150 ns after the output had passed 90 % of its step. The clamp
* holds gp within 0.24 V (cold) to 0.38 V (hot) of its level, which the
* replica of the cascode's gate-source voltage follows over the corners.
xclamp_sink clamp_ref nbias     vss       vss sg13_hv_nmos w=0.5u  l=2u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; 1 uA
xclamp_top  clamp_mid clamp_mid vdd       vdd sg13_hv_pmos w=24u   l=0.8u  ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u  ; a fifth of the cascode's density sets the clamp above gp's level
xclamp_bot  clamp_ref clamp_ref clamp_mid vdd sg13_hv_pmos w=8u    l=0.8u  ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; two fingers of the clamp's size, at the clamp's source level and body
xclamp      vss       clamp_ref out       vdd sg13_hv_pmos w=4u    l=0.8u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; edge gain 3 to 8 dB lower; 8u over a denser replica left 69 dB at ff_hot

.ends booster_upper
