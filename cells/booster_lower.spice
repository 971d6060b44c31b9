* ---------------------------------------------------------------------------
* booster_lower.spice - PMOS-input booster of the NMOS cascode
* ---------------------------------------------------------------------------

.subckt booster_lower inp inn out pbias nbias ncas vdd vss

* tail and input pair
xtail    tail  pbias  vdd   vdd   sg13_hv_pmos w=16u  l=2u   ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u ; 16 uA, more pair gm for the same node capacitance
xin1     d1    inp    tail  vdd   sg13_hv_pmos w=32u  l=2u   ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u ; bulk at vdd raises Vth so the pair stays saturated with inputs at 0.1 V
xin2     d2    inn    tail  vdd   sg13_hv_pmos w=32u  l=2u   ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u ; its gate sets the pole at V2n, the cascode source

* cascoded diode loads
xload1   lsrc1 d1     vss   vss   sg13_hv_nmos w=5u   l=2u   ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u ; gm/I near 7 against the pair's 12 shrinks its share of the offset; narrower leaves xnout in triode at 125 C
xlcas1   d1    ncas   lsrc1 vss   sg13_hv_nmos w=24u  l=1u   ng=2 as=8.16p  ad=4.56p  ps=49.36u pd=24.76u ; wide for a low Vgs, leaves the load its drain voltage
xload2   lsrc2 d2     vss   vss   sg13_hv_nmos w=5u   l=2u   ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
xlcas2   d2    ncas   lsrc2 vss   sg13_hv_nmos w=24u  l=1u   ng=2 as=8.16p  ad=4.56p  ps=49.36u pd=24.76u

* cross mirror
xcross   csrc  d2     vss   vss   sg13_hv_nmos w=5u   l=2u   ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u ; matches xload2
xccas    cross ncas   csrc  vss   sg13_hv_nmos w=24u  l=1u   ng=2 as=8.16p  ad=4.56p  ps=49.36u pd=24.76u
xpref    cross cross  vdd   vdd   sg13_hv_pmos w=6u   l=1.5u ng=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u ; longer for matching, longer still costs booster margin

* pull-up, regulated cascode
xpout    psrc  cross  vdd   vdd   sg13_hv_pmos w=6u   l=1.5u ng=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u ; 8 uA, matches xpref
xpcas    out   preg   psrc  vdd   sg13_hv_pmos w=16u  l=1u   ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u
xpboost  preg  psrc   vdd   vdd   sg13_hv_pmos w=4u   l=1u   ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; single-transistor booster
xpload   preg  nbias  vss   vss   sg13_hv_nmos w=0.5u l=2u   ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  ; 1 uA

* pull-down, plain cascode
xnout    nsrc  d1     vss   vss   sg13_hv_nmos w=5u   l=2u   ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u ; 8 uA, matches xload1
xncas    out   ncas   nsrc  vss   sg13_hv_nmos w=24u  l=1u   ng=2 as=8.16p  ad=4.56p  ps=49.36u pd=24.76u ; no room below 0.75 V for a regulated cascode

* compensation
xcomp    out   vss    cap_cmim w=18u l=18u                                          ; 0.49 pF puts the loop near 12 MHz at tt, twice the hold loop

* output clamp
* While the output rises, the mirror side under the NMOS cascode starves and
* the booster drives gn toward ground (0.86 to 0.30 V at ss_cold), and gn came
* back 80 to 150 ns after the output had passed 90 % of its step. The clamp
* holds gn within 0.22 V (cold) to 0.38 V (hot) of its level, which the
* replica of the cascode's gate-source voltage follows over the corners.
xclamp_src  clamp_ref pbias     vdd       vdd sg13_hv_pmos w=1u    l=2u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; 1 uA
xclamp_top  clamp_ref clamp_ref clamp_mid vss sg13_hv_nmos w=8u    l=0.8u  ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; two fingers of the clamp's size, at the clamp's source level
xclamp_bot  clamp_mid clamp_mid vss       vss sg13_hv_nmos w=24u   l=0.8u  ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u  ; a ninth of the cascode's density sets the clamp below gn's level
xclamp      vdd       clamp_ref out       vss sg13_hv_nmos w=4u    l=0.8u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; edge gain 3 to 8 dB lower; 8u over a denser replica left 69 dB at ff_hot

.ends booster_lower
