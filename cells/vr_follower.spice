* ---------------------------------------------------------------------------
* vr_follower.spice - input common-mode level VR below VCM
* ---------------------------------------------------------------------------

.subckt vr_follower vcm vr phi1rb nbias pbias ncas vdd vss

* drop below vcm
xrdrop1  vcm    r1     vss   rppd w=0.5u l=22u b=0                                                        ; four pieces of 11 kohm, 10 uA gives 0.41 to 0.49 V
xrdrop2  r1     r2     vss   rppd w=0.5u l=22u b=0
xrdrop3  r2     r3     vss   rppd w=0.5u l=22u b=0
xrdrop4  r3     vrs    vss   rppd w=0.5u l=22u b=0
xsink1   vrs    nbias  vss   vss   sg13_hv_nmos w=5u    l=2u    ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u ; 10 uA through the drop
xsink2   vrs    nbias  vss   vss   sg13_hv_nmos w=2.5u  l=2u    ng=1 as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u  ; 5 uA of the level diode

* level diode
xsrcd    vlevel pbias  vdd   vdd   sg13_hv_pmos w=5u    l=2u    ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u ; 5 uA
xdiode   vlevel vlevel vrs   vss   sg13_hv_nmos w=10u   l=1u    ng=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u ; the follower's current density

* sampled follower gate
* The gate takes the level only during phi1r, at the start of track, and
* keeps it on a capacitor to vcm until the next track. VR therefore has the
* same level at the sampling and the read instant, whatever noise the drop
* and the bias currents make. The capacitor returns to vcm so that the gate
* rises with vcm at power-up and the first phi1r has only the drop to add.
xsample  vlevel phi1rb vg    vdd   sg13_hv_pmos w=4u    l=0.45u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; 10 ns with the capacitor
xkeep1   vg     vcm    cap_cmim w=20u l=20u                                                           ; 1.6 pF with the next, 1.5 fF of switch junction from vdd moves it 10 uV per 10 mV
xkeep2   vg     vcm    cap_cmim w=25u l=25u                                                           ; two plates, since the 36 um plate's TopMetal1 left no room for the strap

* folded flipped-voltage follower
* The follower's drain current folds through a pmos cascode into the shunt's
* gate, so that the follower keeps its drain near vdd - 0.5 V while the wide
* shunt sits at its own threshold. Without the fold the shunt's gate and the
* follower's drain were one node, and no size kept both saturated from ss_hot
* to ff_cold.
xsrcf    d1     pbias  vdd   vdd   sg13_hv_pmos w=30u   l=2u    ng=2 as=10.2p  ad=5.7p   ps=61.36u pd=30.76u ; 30 uA
xfollow  d1     vg     vr    vss   sg13_hv_nmos w=40u   l=1u    ng=4 as=10.6p  ad=7.6p   ps=62.12u pd=41.52u ; 20 uA near weak inversion
xfold    fold   ncas   d1    vdd   sg13_hv_pmos w=10u   l=1u    ng=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u ; 10 uA, holds d1 at ncas plus one threshold
xsinkf   fold   nbias  vss   vss   sg13_hv_nmos w=5u    l=2u    ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u ; 10 uA, pulls the shunt's gate back after a kick at 10 V/us
xshunt   vr     fold   vss   vss   sg13_hv_nmos w=20u   l=1u    ng=2 as=6.8p   ad=3.8p   ps=41.36u pd=20.76u ; sinks the S2 kick

* compensation
xrzero   fold   foldz  vss   rppd w=1u l=12u b=0                                                          ; zero near the crossover, 64 to 79 deg
xcfold   foldz  vss    cap_cmim w=25u l=25u                                                           ; 0.94 pF, crossover 19 to 31 MHz
xcvr     vr     vss    cap_cmim w=10u l=10u                                                           ; 0.15 pF

.ends vr_follower
