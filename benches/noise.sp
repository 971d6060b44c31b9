* ---------------------------------------------------------------------------
* noise.sp - output noise of the hold loop at mid-scale
* ---------------------------------------------------------------------------

* supplies and reference
* The bench resistors are noiseless (noisy=0), so that the figures hold only
* the macro's own noise and not that of the bench's VCM source.
* Every source refers to the macro's ground vss, and node 0 sits lift above
* it. The node shunts (rshunt) end at node 0, and the open gate of the VR
* follower keeps only its shunt as a DC path, so the control block sets lift
* to the gate's own level (see there).
.param lift=2 gate=0
vlift    0       vss     {lift}
vdd      vdd     vss     {vdd} ac 0
vref     vref    vss     {vdd}
iref     vref    iref    dc 10u
vcmsrc   vcmsrc  vss     {vdd/2}
rcm      vcmsrc  vcm     1k      noisy=0

* clock held low: hold phase
vclk     clksrc  vss     0
rclk     clksrc  clk     100     noisy=0

* input at mid-scale, trim code 16
vinsrc   vinsrc  vss     {vdd/2}
rin      vinsrc  vin     500     noisy=0
vtrim_hi trim_hi vss     {vdd}
rtrim4   trim_hi trim4   1k      noisy=0
rtrim3   vss     trim3   1k      noisy=0
rtrim2   vss     trim2   1k      noisy=0
rtrim1   vss     trim1   1k      noisy=0
rtrim0   vss     trim0   1k      noisy=0

* sampling network in hold
xclock   clk phi1 phi1b phi1e phi1eb phi1r phi1rb phi2 phi2b gap_hold gap_trackb vdd vss clockgen
xswitch  vin bot phi1 phi1b vdd vss switch_boot
xhold    x bot out vcm vr phi1 phi1b phi1e phi1eb phi1r phi2 phi2b gap_hold gap_trackb vdd vss hold
cload    out     vss     2p

* buffer; its positive input reaches vcm through the probe source, and the
* gate of the follower's sampling switch is driven from gate
xbuffer  inp vr x out gate iref trim4 trim3 trim2 trim1 trim0 vdd vss buffer
vprobe   inp     vcm     dc 0 ac 1
iprobe   vss     x       dc 0 ac 0
vgate    gate    vss     {gate}

* DC servo: the floating top plate is pulled through a 1 TH choke so that out
* sits at mid-scale. The choke and the controlled source make no noise, and
* the choke is open above 1 Hz (79 times the impedance of Cs at 1 Hz).
vlevel   levelsrc vss    {vdd/2}
eservo   servo   vr      out levelsrc 1
lservo   servo   x       1e12

* Newton start in the hold state, as in the stability bench; vss and pbias
* are needed for the lifted operating point at ff_cold
.nodeset v(vss)={-lift} v(phi1)={-lift} v(phi1b)={vdd-lift} v(phi1e)={-lift} v(phi1eb)={vdd-lift}
.nodeset v(phi1r)={-lift} v(phi1rb)={vdd-lift} v(phi2)={vdd-lift} v(phi2b)={-lift}
.nodeset v(gap_hold)={-lift} v(gap_trackb)={vdd-lift}
.nodeset v(iref)={0.9-lift} v(xbuffer.nbias)={0.88-lift} v(xbuffer.tunit)={0.7-lift} v(xbuffer.pbias)={vdd-1-lift}
.nodeset v(xswitch.well)={-lift} v(xswitch.b)={-lift} v(xswitch.t)={vdd-lift} v(xswitch.n)={vdd-lift}
.nodeset v(bot)={vdd/2-lift} v(vr)={1.1-lift}
* Nodes inside the buffer under both names, as plain numbers for lift = 2 V
* (a nodeset on a missing node with an expression stops ngspice)
.nodeset v(xbuffer.xbias_rd1)=-1.1 v(xbuffer.xbias_rtail)=0.1
.nodeset v(xbuffer.xbias.rd1)=-1.1 v(xbuffer.xbias.rtail)=0.1
.nodeset v(xbuffer.xvr_vrs)=-0.9 v(xbuffer.xvr_vg)=0 v(xbuffer.xvr_vlevel)=0
.nodeset v(xbuffer.xvr_fold)=-1.25 v(xbuffer.xvr_d1)=0.2
.nodeset v(xbuffer.xvr.vrs)=-0.9 v(xbuffer.xvr.vg)=0 v(xbuffer.xvr.vlevel)=0
.nodeset v(xbuffer.xvr.fold)=-1.25 v(xbuffer.xvr.d1)=0.2

* The operating point also needs 100 Gohm from every node to node 0 at
* ff_cold. With 1 Gohm the floating top plate opened the hold loop below
* 66 Hz. With 100 Gohm it still opens partly near 1 Hz, which raises the
* buffer's flicker below about 10 Hz (design failures, entry 40).
.option rshunt=1e11

.control
set num_threads=1
* KLU breaks .noise
option sparse
* follower's gate closed onto its level diode, for the level of VR
op
let closed = v(vr) - v(vss)
set closed = "$&closed"
let supply = v(vdd) - v(vss)
set supply = "$&supply"

* gate held as between two phi1r pulses: its switch open, node 0 moved to the
* gate's level. VR follows the gate with a gain near 0.83 (the follower's
* body effect), so each step moves lift by VR's miss over 0.83; the loop
* stops at 50 uV or after eight steps.
set lift = 2
set held = 0
alterparam gate = $supply
repeat 8
  alterparam lift = $lift
  reset
  op
  let miss = $closed - (v(vr) - v(vss))
  if abs(miss) < 5e-5
    set held = 1
    break
  end
  let next = $lift + miss / 0.83
  set lift = "$&next"
end
if $held eq 0
  echo "noise_gate_unheld VR misses its level by $&miss V"
  quit 1
end
echo "noise_gate_level $lift"
let level = v(out) - v(vss)
echo "noise_level $&level"

* noise gain 1/beta: out against the positive input vr at 10 kHz
ac lin 1 10k 10k
let gain = mag(v(out)) / mag(v(vr))
echo "noise_gain $&gain"

* sampling capacitor: a current into the top plate reaches out through Cs alone
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 10k 10k
let cs = 1 / (2 * pi * 10e3 * mag(v(out)))
echo "noise_cs $&cs"
alter @iprobe[acmag] = 0

* supply to out in hold, small signal, beside the psrr bench's transient
alter @vdd[acmag] = 1
ac dec 1 10k 11meg
meas ac supply_10khz_db  find vdb(out) at=10k
meas ac supply_100khz_db find vdb(out) at=100k
meas ac supply_1mhz_db   find vdb(out) at=1meg
meas ac supply_10mhz_db  find vdb(out) at=10meg
alter @vdd[acmag] = 0
alter @vprobe[acmag] = 1

* output noise density, then each generator's share integrated by ngspice,
* from 1 Hz and again from 1 kHz
noise v(out) vprobe dec 20 1 10g 1
setplot previous
wrdata noise_spectrum.txt onoise_spectrum
setplot next
print all > noise_totals.txt
noise v(out) vprobe dec 20 1k 10g 1
print all > noise_totals_1khz.txt
echo "noise_end"
.endc
.end
