* ---------------------------------------------------------------------------
* stability_hierarchy.spice - buffer as schematic, cascodes inside xota
* ---------------------------------------------------------------------------
.subckt ota inp inn out a v2n v2p gn gp vdd vss
xin1      a      inp     tail   tail sg13_hv_pmos w=48u l=5u ng=8 ; pair
xin2      b      inn     tail   tail sg13_hv_pmos w=48u l=5u ng=8
xref      a      a       vss    vss  sg13_hv_nmos w=3u  l=1.5u ng=1
xrefp     c      c       vdd    vdd  sg13_hv_pmos w=6u  l=1u ng=1
xoutp_tri v2p    c       vdd    vdd  sg13_hv_pmos w=6u  l=1u ng=1
xoutp_cas psplit gp      v2p    vdd  sg13_hv_pmos w=30u l=0.8u ng=2
xoutp_spl out    vss     psplit vdd  sg13_hv_pmos w=30u l=0.8u ng=2
xoutn_spl out    vdd     nsplit vss  sg13_hv_nmos w=16u l=0.8u ng=2
xoutn_cas nsplit gn      v2n    vss  sg13_hv_nmos w=16u l=0.8u ng=2
xoutn_tri v2n    a       vss    vss  sg13_hv_nmos w=3u  l=1.5u ng=1
.ends ota

.subckt booster inp inn out vdd vss
xin1   d1  inp  tail vdd sg13_hv_pmos w=32u l=2u ng=2
xin2   out inn  tail vdd sg13_hv_pmos w=32u l=2u ng=2
xload  out d1   vss  vss sg13_hv_nmos w=5u  l=2u ng=1
xcomp  out vss  cap_cmim w=18u l=18u
.ends booster

.subckt vr_follower vcm vr nbias ncas vdd vss
xfollow d1   vg    vr    vss  sg13_hv_nmos w=40u l=1u ng=4
xfold   fold ncas  d1    vdd  sg13_hv_pmos w=10u l=1u ng=1
xshunt  vr   fold  vss   vss  sg13_hv_nmos w=20u l=1u ng=2
xrzero  fold foldz vss   rppd w=1u l=12u b=0
.ends vr_follower

.subckt buffer vcm vr inn out phi1rb iref trim4 trim3 trim2 trim1 trim0 vdd vss
xota   vr  inn out a v2n v2p gn gp vdd vss ota
xlower v1n v2n gn vdd vss booster
xupper v1p v2p gp vdd vss booster
xvr    vcm vr nbias ncas vdd vss vr_follower
.ends buffer
