* ---------------------------------------------------------------------------
* switch_boot.spice - bootstrapped input switch S1 and its charge pump
* ---------------------------------------------------------------------------

.subckt switch_boot in out phi1 phi1b vdd vss

* ---------------------------------------------------------------------------
* Main switch and boost capacitor
* ---------------------------------------------------------------------------

xs1    in    g      out   well sg13_hv_nmos w=72u l=0.45u ng=4 as=19.08p ad=13.68p ps=110.12u pd=73.52u ; Ron 36 to 37 ohm over the range at ss_hot, with no body effect

xcb    t     b      cap_cmim  w=28.5u l=28.5u                                                           ; 1.2 pF against about 0.2 pF on the gate
xwb    b     vss    cparasitic c=20f                                                                    ; bottom plate
xwt    t     vss    cparasitic c=10f                                                                    ; three wells and the route

* ---------------------------------------------------------------------------
* Isolated well of the main switch
* ---------------------------------------------------------------------------

* NWell ring and buried layer on vdd, substrate on vss
xiso   well  vdd    vss   isolbox   w=24u l=10u                                                             ; xs1, the well devices and the ring, area estimated

* The pair holds the well at the lower of in and out while S1 closes, so no
* junction of the well conducts, and xbi then joins the well to out. xbi
* takes out, not in, because out lags a rising input near vdd by a threshold
* until the gate is boosted.
xbl1   in    ob     well  well sg13_hv_nmos w=12u l=0.45u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u    ; well to in while out is higher
xbl2   out   ib     well  well sg13_hv_nmos w=12u l=0.45u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u    ; well to out while in is higher
xbi    out   g      well  well sg13_hv_nmos w=8u  l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; well to out in track
xcw    well  vss    cap_cmim  w=18u l=18u                                                               ; 0.5 pF, dilutes the kick of the rising gate

* In hold the pair gates fall to vss, so that the pair cannot conduct from in
* or out into the well while xbh returns it to vss.
xobn   out   phi1   ob    vss  sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u     ; pair gate follows out in track
xobp   out   phi1b  ob    vdd  sg13_hv_pmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u     ; pair gate follows out in track
xobz   ob    phi1b  vss   vss  sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u     ; pair gate off in hold
xibn   in    phi1   ib    vss  sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u     ; pair gate follows in in track
xibp   in    phi1b  ib    vdd  sg13_hv_pmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u     ; pair gate follows in in track
xibz   ib    phi1b  vss   vss  sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u     ; pair gate off in hold

* xbh sits in the substrate, not the well, so its source junction never sees
* the well. It starts with phi1b, before the gate of S1 falls, because the
* falling gate kicks the floating out by up to 0.4 V and the well must be
* lower by then. The well falls at about 1 V/ns, slowly enough that the gate
* never stands more than 3.6 V above it.
xbh    well  phi1b  vss   vss  sg13_hv_nmos w=4u  l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u     ; well to vss in hold

* ---------------------------------------------------------------------------
* Local phases
* ---------------------------------------------------------------------------

* delay of about 1 ns
xd1p   a1    phi1b  vdd   vdd  sg13_hv_pmos w=1u  l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u     ; weak, into the 73 fF below
xd1n   a1    phi1b  vss   vss  sg13_hv_nmos w=1u  l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u     ; weak, into the 73 fF below
xd1c   a1    vss    cap_cmim  w=7u l=7u                                                                 ; also swamps the kick from phi1b
xd2p   a2    a1     vdd   vdd  sg13_hv_pmos w=4u  l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u     ; drives the 12u clamp gate
xd2n   a2    a1     vss   vss  sg13_hv_nmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u     ; drives the 12u clamp gate

* e: bottom plate to the input, rises late and falls early
xe1p   e1    phi1b  vdd   vdd  sg13_hv_pmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u     ; series pair of the nor
xe2p   e     a2     e1    vdd  sg13_hv_pmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u     ; series pair of the nor
xe1n   e     phi1b  vss   vss  sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u     ; minimum
xe2n   e     a2     vss   vss  sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u     ; minimum
xebp   eb    e      vdd   vdd  sg13_hv_pmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u     ; light load
xebn   eb    e      vss   vss  sg13_hv_nmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u     ; light load

* lb: releases the gate of xmg, rises late and falls early
xl1p   l1    phi1   vdd   vdd  sg13_hv_pmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u     ; series pair of the nor
xl2p   lb    a1     l1    vdd  sg13_hv_pmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u     ; series pair of the nor
xl1n   lb    phi1   vss   vss  sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u     ; minimum
xl2n   lb    a1     vss   vss  sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u     ; minimum
xltp   lt    lb     vdd   vdd  sg13_hv_pmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u     ; light load
xltn   lt    lb     vss   vss  sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u     ; light load

* ---------------------------------------------------------------------------
* Bottom plate
* ---------------------------------------------------------------------------

* In hold the weak xmb0 lowers the plate first, and the clamp xmb1 joins about
* 1 ns later. A faster fall leaves the gate behind and puts more than 3.6 V
* across xmg.
xmb0   b     eb     vss   vss  sg13_hv_nmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u     ; plate falls in about 1 ns
xmb1   b     a2     vss   vss  sg13_hv_nmos w=12u l=0.45u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u    ; holds the plate while the gate charges
xmbn   in    e      b     vss  sg13_hv_nmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u     ; plate follows the input in a few ns
xmbp   in    eb     b     vdd  sg13_hv_pmos w=4u  l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u     ; twice the nmos for the weaker pmos

* ---------------------------------------------------------------------------
* Top plate and gate
* ---------------------------------------------------------------------------

* refill in hold
xmc    vdd   g      t     t    sg13_hv_pmos w=4u  l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u     ; refills 1.2 pF well within the hold phase

* top plate to gate in track
xmg    g     n      t     t    sg13_hv_pmos w=6u  l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u    ; gate trails the falling top plate by under 0.6 V
xmn1   n     g      t     t    sg13_hv_pmos w=2u  l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u     ; lifts n fast, which ends the crowbar
xmnn   n     lt     b     vss  sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u     ; n carries only 20 fF
xmnp   n     lb     b     vdd  sg13_hv_pmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u     ; n carries only 20 fF

* gate pull-down
* The low side y returns to the bottom plate instead of vss, so xmpc never
* holds more than the boost voltage from drain to source.
xmyp   y     phi1b  vdd   vdd  sg13_hv_pmos w=1u  l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u     ; slow precharge, small kick on the input
xmyn   y     phi1b  b     vss  sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u    ; carries the gate charge into the plate
xmyq   y     phi1   b     vdd  sg13_hv_pmos w=8u  l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; same while the plate is high
xmpc   g     vdd    y     b    sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u    ; gate below the input in about 1 ns

* xmpc sits in an isolated well of its own on the bottom plate b, which lies
* below its drain and source once the pump runs, so its drain never holds the
* boosted gate against vss.
xisoc  b     vdd    vss   isolbox   w=14u l=6u                                                              ; xmpc and its ring

.ends switch_boot
