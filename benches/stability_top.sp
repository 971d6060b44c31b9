* ---------------------------------------------------------------------------
* stability_top.sp - top level of the loop-margin bench
* ---------------------------------------------------------------------------

* supplies and reference
vdd      vdd     0       {vdd}
vref     vref    0       {vdd}
iref     vref    iref    dc 10u
vcmsrc   vcmsrc  0       {vdd/2}
rcm      vcmsrc  vcm     1k

* clock held low: hold phase
vclk     clksrc  0       0
rclk     clksrc  clk     100

* input at mid-scale, trim code 16
vinsrc   vinsrc  0       {vdd/2}
rin      vinsrc  vin     500
vtrim_hi trim_hi 0       {vdd}
rtrim4   trim_hi trim4   1k
rtrim3   0       trim3   1k
rtrim2   0       trim2   1k
rtrim1   0       trim1   1k
rtrim0   0       trim0   1k

* sampling network in hold
xclock   clk phi1 phi1b phi1e phi1eb phi1r phi1rb phi2 phi2b gap_hold gap_trackb vdd 0 clockgen
xswitch  vin bot phi1 phi1b vdd 0 switch_boot
xhold    xreturn bot out vcm vr phi1 phi1b phi1e phi1eb phi1r phi2 phi2b gap_hold gap_trackb vdd 0 hold
cload    out     0       2p

* buffer with the cascode gates on their own ports: gn and gp stay on the
* booster outputs, gn_fwd and gp_fwd drive the OTA's output cascodes, and
* fold_fwd drives the VR follower's shunt
xbuffer  vcm vr inn out 0 iref trim4 trim3 trim2 trim1 trim0 vdd 0
+        gn_ret gn_fwd gp_ret gp_fwd fold_ret fold_fwd a c buffer_probe

* injection probes: series source vz_*, shunt source iz_*, ammeter vm_*
vz_hold  j_hold  xreturn dc 0 ac 0
iz_hold  0       j_hold  dc 0 ac 0
vm_hold  j_hold  inn     dc 0
vz_low   j_low   gn_ret  dc 0 ac 0
iz_low   0       j_low   dc 0 ac 0
vm_low   j_low   gn_fwd  dc 0
vz_up    j_up    gp_ret  dc 0 ac 0
iz_up    0       j_up    dc 0 ac 0
vm_up    j_up    gp_fwd  dc 0
vz_fold  j_fold  fold_ret dc 0 ac 0
iz_fold  0       j_fold  dc 0 ac 0
vm_fold  j_fold  fold_fwd dc 0

* DC servo: the floating top plate is pulled through a 1 TH choke so that out sits at level
* The servo adds to vr, the pair's other input, so that out sits at the level
* and not 0.45 V below it.
vlevel   levelsrc 0      {vdd/2}
eservo   servo   vr      out levelsrc 1
lservo   servo   xreturn 1e12

* Newton start in the hold state
* Without it the latches of clockgen stop gmin and source stepping, and the
* transient fallback leaves the 1 TH choke open, so the servo never acts.
* The iref node went to nan in gmin stepping at the cold corners.
.nodeset v(phi1)=0 v(phi1b)={vdd} v(phi1e)=0 v(phi1eb)={vdd} v(phi1r)=0 v(phi1rb)={vdd} v(phi2)={vdd} v(phi2b)=0 v(gap_hold)=0 v(gap_trackb)={vdd}
.nodeset v(iref)=0.9 v(xbuffer.nbias)=0.88
* At the cold corners gmin stepping also stalled in the junctions of the input
* switch's isolated well; the hold state of the switch (well, gate and plate
* at vss, the pump's top plate at vdd) lets source stepping converge.
.nodeset v(xswitch.well)=0 v(xswitch.b)=0 v(xswitch.t)={vdd} v(xswitch.n)={vdd} v(bot)={vdd/2}
* The trim replica's nodes, under their extracted and schematic names (a
* nodeset on a missing node is ignored with a warning); without them source
* stepping also stalled at ss_cold.
.nodeset v(xbuffer.xbias_rd1)=0.9 v(xbuffer.tunit)=0.7 v(xbuffer.xbias_rtail)=2.1
.nodeset v(xbuffer.xbias.rd1)=0.9 v(xbuffer.xbias.rtail)=2.1
* The VR follower's nodes near their levels. With the follower in the loop,
* gmin and source stepping failed at the cold corners unless every node has
* 1 Gohm to ground; that is far above the impedance of any node at the
* frequencies that the loop gain is read at (1 kHz and up).
.option rshunt=1e9
.nodeset v(vr)={vdd/2 - 0.45} v(xbuffer.xvr_vrs)={vdd/2 - 0.45} v(xbuffer.xvr_vg)={vdd/2 + 0.4}
.nodeset v(xbuffer.xvr_vlevel)={vdd/2 + 0.4} v(xbuffer.xvr_fold)=0.75 v(xbuffer.xvr_d1)={vdd - 0.8}

.control
set num_threads=1
op
let supply = v(vdd)
let level_high = supply - 0.2
let level_mid = supply / 2
set level_high = "$&level_high"
set level_mid = "$&level_mid"

set index = 0
foreach level 0.2 $level_mid $level_high
  alter vlevel dc = $level

  * hold loop
  alter @vz_hold[acmag] = 1
  ac dec 20 1k 2g
  wrdata loop_hold_{$index}_v.txt v(j_hold) v(xreturn) v(a) v(c)
  alter @vz_hold[acmag] = 0
  alter @iz_hold[acmag] = 1
  ac dec 20 1k 2g
  wrdata loop_hold_{$index}_i.txt i(vz_hold) i(vm_hold)
  alter @iz_hold[acmag] = 0

  * lower booster loop
  alter @vz_low[acmag] = 1
  ac dec 20 1k 2g
  wrdata loop_lower_{$index}_v.txt v(j_low) v(gn_ret)
  alter @vz_low[acmag] = 0
  alter @iz_low[acmag] = 1
  ac dec 20 1k 2g
  wrdata loop_lower_{$index}_i.txt i(vz_low) i(vm_low)
  alter @iz_low[acmag] = 0

  * upper booster loop
  alter @vz_up[acmag] = 1
  ac dec 20 1k 2g
  wrdata loop_upper_{$index}_v.txt v(j_up) v(gp_ret)
  alter @vz_up[acmag] = 0
  alter @iz_up[acmag] = 1
  ac dec 20 1k 2g
  wrdata loop_upper_{$index}_i.txt i(vz_up) i(vm_up)
  alter @iz_up[acmag] = 0

  let next = $index + 1
  set index = "$&next"
end

* VR follower loop, at mid-scale
alter vlevel dc = $level_mid
alter @vz_fold[acmag] = 1
ac dec 20 1k 2g
wrdata loop_follower_1_v.txt v(j_fold) v(fold_ret)
alter @vz_fold[acmag] = 0
alter @iz_fold[acmag] = 1
ac dec 20 1k 2g
wrdata loop_follower_1_i.txt i(vz_fold) i(vm_fold)
alter @iz_fold[acmag] = 0
.endc
.end
