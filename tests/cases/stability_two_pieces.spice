* ---------------------------------------------------------------------------
* stability_two_pieces.spice - flat buffer, cascodes drawn in pieces
* ---------------------------------------------------------------------------
.subckt buffer vcm vr inn out phi1rb iref trim4 trim3 trim2 trim1 trim0 vdd vss
X0 vdd vdd vdd vdd sg13_hv_pmos ad=2.72p pd=16.68u as=0.36p ps=1.9m w=8u l=1u
X1 a vr xota_tail vdd sg13_hv_pmos w=48u l=5u
X2 b inn xota_tail vdd sg13_hv_pmos w=48u l=5u
X3 a a v1n vss sg13_hv_nmos w=6u l=1.5u
X4 xota_c xota_c v1p vdd sg13_hv_pmos w=12u l=1u
X5 v2n a vss vss sg13_hv_nmos w=3u l=1.5u
* the NMOS cascode in two pieces, one with drain and source swapped
X6 xota_nsplit gn v2n vss sg13_hv_nmos ad=3.04p pd=16.76u as=2.72p ps=16.38u
+ w=8u l=0.8u
X7 v2n gn xota_nsplit vss sg13_hv_nmos ad=2.72p pd=16.38u as=3.04p ps=16.76u w=8u l=0.8u
X8 out vsplitn xota_nsplit vss sg13_hv_nmos w=16u l=0.8u
* the PMOS cascode in three pieces
X9 v2p gp xota_psplit vdd sg13_hv_pmos w=10u l=0.8u
X10 xota_psplit gp v2p vdd sg13_hv_pmos w=10u l=0.8u
X11 v2p gp xota_psplit vdd sg13_hv_pmos w=10u l=0.8u
X12 out ncas xota_psplit vdd sg13_hv_pmos w=30u l=0.8u
X13 v2p xota_c vdd vdd sg13_hv_pmos w=6u l=1u
X14 gn ncas xlower_nsrc vss sg13_hv_nmos w=24u l=1u
X15 gp pcas xupper_psrc vdd sg13_hv_pmos w=16u l=1u
X16 gn vss cap_cmim w=18u l=18u
Cw1 gn xota_nsplit 1.2f
* VR follower loop
X40 xvr_d1 xvr_vg vr vss sg13_hv_nmos w=40u l=1u ng=4
X41 xvr_fold ncas xvr_d1 vdd sg13_hv_pmos w=10u l=1u ng=1
X42 vr xvr_fold vss vss sg13_hv_nmos w=10u l=1u ng=1
X44 vss xvr_fold vr vss sg13_hv_nmos w=10u l=1u ng=1
X43 xvr_fold xvr_foldz vss rppd w=1u l=12u b=0
.ends buffer
