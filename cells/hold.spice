* ---------------------------------------------------------------------------
* hold.spice - sampling capacitor and its switches
* ---------------------------------------------------------------------------

.subckt hold x bot vout vcm vr phi1 phi1b phi1e phi1eb phi1r phi2 phi2b gap_hold gap_trackb vdd vss

* ---------------------------------------------------------------------------
* Sampling capacitor
* ---------------------------------------------------------------------------

xcs     x         bot       cap_cmim  w=36.5u l=36.5u                                                         ; 2 pF
xwbot   bot       vss       cparasitic c=30f                                                                  ; bottom plate
xwx     x         vss       cparasitic c=20f                                                                  ; top plate and route to the buffer

* ---------------------------------------------------------------------------
* Top-plate switches
* ---------------------------------------------------------------------------

* s2, opens first
* The dummy takes its gate from phi1eb, one stage after phi1e, so it soaks up
* the channel charge only once s2 is open.
xs2     x         phi1e     vr        vss  sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1.3 kohm keeps the input slope off x at the sampling instant
xs2d    x         phi1eb    x         vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half of s2

* s5, clamps x to vcm while the input switch lifts the bottom plate
* It has no pmos half, whose gate and well on VDD coupled the supply into x
* in hold.
xs5n    x         phi1r     vcm       vss  sg13_hv_nmos w=40u  l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; alone, keeps x inside the supplies on a full-scale lift

* ---------------------------------------------------------------------------
* Output switches
* ---------------------------------------------------------------------------

* s3, closes the hold loop
xs3n    bot       phi2      vout      vss  sg13_hv_nmos w=20u  l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 50 to 330 ohm over the range with the pmos
xs3p    bot       phi2b     vout      vdd  sg13_hv_pmos w=60u  l=0.45u ng=8 as=13.65p ad=11.4p ps=78.64u pd=63.04u ; three times the nmos for the weaker pmos

* s4, parks vout on the divider in track
xs4n    vout      phi1      park      vss  sg13_hv_nmos w=2u   l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small against 20 kohm
xs4p    vout      phi1b     park      vdd  sg13_hv_pmos w=6u   l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; small against 20 kohm

* bottom-plate clamps
* In the gaps the bottom plate is held instead of floating out of the rails
* on the channel charge of S1 and S3, and the floating top plate follows it.
* At the start of hold the clamp pulls toward the park level that S3 brings
* next. Toward vcm it took x from vr to -0.17 V for a sample at VDD.
* At the start of track S5 lifts x from vr to vcm before S1 closes. From a
* held level near VDD the bottom plate rose 0.39 V above the supply, so it is
* first pulled down to the park level by a pmos, which still conducts there.
* An nmos toward vcm was either too weak for the plate or took x below vss.
xk1n    bot       gap_hold  park      vss  sg13_hv_nmos w=2u   l=0.9u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak so the well of S1 falls first
xk2p    bot       gap_trackb park     vdd  sg13_hv_pmos w=8u   l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; plate at the park level within the gap at tt

* ---------------------------------------------------------------------------
* Park divider
* ---------------------------------------------------------------------------

* Two thirds of VDD sits near vcm plus the drop of vr below vcm, so the step
* that S3 brings moves x about vr and keeps it 0.3 V inside the supplies.
xrpu    vdd       park      vss       rppd w=0.5u l=52.2u b=0                                                 ; 26.7 kohm
xrpd    park      vss       vss       rppd w=0.5u l=104.8u b=0                                                ; 53.3 kohm
xcpark  park      vss       cap_cmim  w=25.8u l=25.8u                                                         ; 1 pF

* ---------------------------------------------------------------------------
* VCM decoupling
* ---------------------------------------------------------------------------

* Four plates of 2.9 pF keep 10 pF at the low capacitance corner.
xcvcm1  vcm       vss       cap_cmim  w=44u l=44u                                                             ; 2.9 pF
xcvcm2  vcm       vss       cap_cmim  w=44u l=44u                                                             ; 2.9 pF
xcvcm3  vcm       vss       cap_cmim  w=44u l=44u                                                             ; 2.9 pF
xcvcm4  vcm       vss       cap_cmim  w=44u l=44u                                                             ; 2.9 pF

.ends hold
