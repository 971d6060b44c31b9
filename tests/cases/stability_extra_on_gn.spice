* ---------------------------------------------------------------------------
* stability_extra_on_gn.spice - a second NMOS gate on gn elsewhere
* ---------------------------------------------------------------------------
.subckt buffer vcm vr inn out phi1rb iref trim4 trim3 trim2 trim1 trim0 vdd vss
X1 a vr xota_tail vdd sg13_hv_pmos w=48u l=5u
X2 xota_c inn xota_tail vdd sg13_hv_pmos w=48u l=5u
X5 v2n a vss vss sg13_hv_nmos w=3u l=1.5u
X6 xota_nsplit gn v2n vss sg13_hv_nmos w=16u l=0.8u
X7 out vsplitn xota_nsplit vss sg13_hv_nmos w=16u l=0.8u
X8 xota_crossc gn xota_vxn vss sg13_hv_nmos w=6u l=1u
X9 v2p gp xota_psplit vdd sg13_hv_pmos w=30u l=0.8u
X10 v2p xota_c vdd vdd sg13_hv_pmos w=6u l=1u
X11 gn ncas xlower_nsrc vss sg13_hv_nmos w=24u l=1u
* VR follower loop
X40 xvr_d1 xvr_vg vr vss sg13_hv_nmos w=40u l=1u ng=4
X41 xvr_fold ncas xvr_d1 vdd sg13_hv_pmos w=10u l=1u ng=1
X42 vr xvr_fold vss vss sg13_hv_nmos w=20u l=1u ng=2
X43 xvr_fold xvr_foldz vss rppd w=1u l=12u b=0
.ends buffer
