* ---------------------------------------------------------------------------
* stability_one_piece.spice - flat buffer, one piece for each cascode
* ---------------------------------------------------------------------------
.subckt buffer vcm vr inn out phi1rb iref trim4 trim3 trim2 trim1 trim0 vdd vss
* pair and mirror nodes
X1 a vr xota_tail vdd sg13_hv_pmos w=48u l=5u ng=8
X2 b inn xota_tail vdd sg13_hv_pmos w=48u l=5u ng=8
X3 a a v1n vss sg13_hv_nmos w=6u l=1.5u ng=1
X4 xota_c xota_c v1p vdd sg13_hv_pmos w=12u l=1u ng=1
* output branch
X5 v2n a vss vss sg13_hv_nmos w=3u l=1.5u ng=1
X6 xota_nsplit gn v2n vss sg13_hv_nmos w=16u l=0.8u ng=2
X7 out vsplitn xota_nsplit vss sg13_hv_nmos w=16u l=0.8u ng=2
X8 out ncas xota_psplit vdd sg13_hv_pmos w=30u l=0.8u ng=2
X9 v2p gp xota_psplit vdd sg13_hv_pmos w=30u l=0.8u ng=2
X10 v2p xota_c vdd vdd sg13_hv_pmos w=6u l=1u ng=1
* booster outputs and inputs
X11 gn ncas xlower_nsrc vss sg13_hv_nmos w=24u l=1u ng=2
X12 xlower_d2 v2n xlower_tail vdd sg13_hv_pmos w=32u l=2u ng=2
X13 gp pcas xupper_psrc vdd sg13_hv_pmos w=16u l=1u ng=2
X14 xupper_d2 v2p xupper_tail vss sg13_hv_nmos w=20u l=4u ng=2
X15 gn vss cap_cmim w=18u l=18u
X16 gp vss cap_cmim w=15u l=15u
* bias
X17 iref nbias vss rppd w=1u l=8u b=0
X18 vss vss vss vss sg13_hv_nmos w=5u l=2u ng=1
Cw1 a gn 0.1f
Cw2 gn xota_nsplit 1.2f
Cw3 gp xota_psplit 0.9f
Rfloat0 xtrim_src0 0 1e15
* VR follower loop
X40 xvr_d1 xvr_vg vr vss sg13_hv_nmos w=40u l=1u ng=4
X41 xvr_fold ncas xvr_d1 vdd sg13_hv_pmos w=10u l=1u ng=1
X42 vr xvr_fold vss vss sg13_hv_nmos w=20u l=1u ng=2
X43 xvr_fold xvr_foldz vss rppd w=1u l=12u b=0
.ends buffer
