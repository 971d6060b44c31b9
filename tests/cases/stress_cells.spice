* ---------------------------------------------------------------------------
* stress_cells.spice - small switch and hold cells for the stress script
* ---------------------------------------------------------------------------

.subckt switch_boot in out phi1 phi1b vdd vss
xs1    in    g      out   well sg13_hv_nmos w=72u l=0.45u ng=4
xiso   well  vdd    vss   isolbox w = 24u l = 10u
xbl1   in    out    well  well sg13_hv_nmos w=4u l=0.45u
xbl2   out   in     well  well sg13_hv_nmos w=4u l=0.45u
xbi    in    gb     well  well
+      sg13_hv_nmos w=2u l=0.45u                 ; continued line
xbh    well  a2     vss   vss  sg13_hv_nmos w=2u l=0.45u
xwg    g     vss    cparasitic c=10f
.ends switch_boot

.subckt hold x bot vout vcm phi1 phi1b phi2 phi2b vdd vss
xcs    x     bot    cap_cmim w=36.5u l=36.5u
xs2    x     phi1   vcm   vss  sg13_hv_nmos w=4u l=0.45u
xs5n   x     phi1   vcm   0    sg13_hv_nmos w=4u l=0.45u
xs3n   bot   phi2   vout  vss  sg13_hv_nmos w=4u l=0.45u
xs3p   bot   phi2b  vout  vdd  sg13_hv_pmos w=4u l=0.45u
xs4n   vout  phi1   park  vss  sg13_hv_nmos w=4u l=0.45u
xs4p   vout  phi1b  park  vdd  sg13_hv_pmos w=4u l=0.45u
xrpd   park  vss    vss   rppd w=0.5u l=78.5u b=0
.ends hold

* not judged, and holds a model the script does not know
.subckt amplifier inp inn out vdd vss
xamp   out   inp    inn   vss  mystery_device
.ends amplifier
