* ---------------------------------------------------------------------------
* noise.sp - output noise of the hold loop at mid-scale
* ---------------------------------------------------------------------------

* supplies and reference
* The bench resistors are noiseless (noisy=0), so that the figures hold only
* the macro's own noise and not that of the bench's VCM source.
vdd      vdd     0       {vdd} ac 0
vref     vref    0       {vdd}
iref     vref    iref    dc 10u
vcmsrc   vcmsrc  0       {vdd/2}
rcm      vcmsrc  vcm     1k      noisy=0

* clock held low: hold phase
vclk     clksrc  0       0
rclk     clksrc  clk     100     noisy=0

* input at mid-scale, trim code 16
vinsrc   vinsrc  0       {vdd/2}
rin      vinsrc  vin     500     noisy=0
vtrim_hi trim_hi 0       {vdd}
rtrim4   trim_hi trim4   1k      noisy=0
rtrim3   0       trim3   1k      noisy=0
rtrim2   0       trim2   1k      noisy=0
rtrim1   0       trim1   1k      noisy=0
rtrim0   0       trim0   1k      noisy=0

* sampling network in hold
xclock   clk phi1 phi1b phi1e phi1eb phi1r phi1rb phi2 phi2b gap_hold gap_trackb vdd 0 clockgen
xswitch  vin bot phi1 phi1b vdd 0 switch_boot
xhold    x bot out vcm vr phi1 phi1b phi1e phi1eb phi1r phi2 phi2b gap_hold gap_trackb vdd 0 hold
cload    out     0       2p

* buffer; its positive input reaches vcm through the probe source
xbuffer  inp vr x out 0 iref trim4 trim3 trim2 trim1 trim0 vdd 0 buffer
vprobe   inp     vcm     dc 0 ac 1
iprobe   0       x       dc 0 ac 0

* DC servo: the floating top plate is pulled through a 1 TH choke so that out
* sits at mid-scale. The choke and the controlled source make no noise, and
* the choke is open above 1 Hz (79 times the impedance of Cs at 1 Hz).
vlevel   levelsrc 0      {vdd/2}
eservo   servo   vr      out levelsrc 1
lservo   servo   x       1e12

* Newton start in the hold state, as in the stability bench
.nodeset v(phi1)=0 v(phi1b)={vdd} v(phi1e)=0 v(phi1eb)={vdd} v(phi1r)=0 v(phi1rb)={vdd} v(phi2)={vdd} v(phi2b)=0 v(gap_hold)=0 v(gap_trackb)={vdd}
* pbias about 1 V below VDD: without it the schematic found no operating
* point at ff_cold once the bias reference devices were enlarged
.nodeset v(iref)=0.9 v(xbuffer.nbias)=0.88 v(xbuffer.pbias)={vdd-1}
.nodeset v(xswitch.well)=0 v(xswitch.b)=0 v(xswitch.t)={vdd} v(xswitch.n)={vdd} v(bot)={vdd/2}
.nodeset v(xbuffer.xbias_rd1)=0.9 v(xbuffer.tunit)=0.7 v(xbuffer.xbias_rtail)=2.1
.nodeset v(xbuffer.xbias.rd1)=0.9 v(xbuffer.xbias.rtail)=2.1
* The VR follower's nodes near their levels, under both names, as plain
* numbers (a nodeset on a missing node with an expression stops ngspice).
* The operating point also needs 100 Gohm from every node to ground at
* ff_cold. With 1 Gohm the floating top plate opened the hold loop below
* 66 Hz; with 100 Gohm that lies below the spectrum's 1 Hz.
.option rshunt=1e11
* The sampling switch of the follower's gate is closed here, since its gate
* needs a DC level, so the drop's noise reaches VR. In operation the gate is
* held from phi1r through the sampling and the read instant, and that noise
* is the same at both, so this estimate overstates the VR and bias lines.
.nodeset v(vr)=1.1 v(xbuffer.xvr_vrs)=1.1 v(xbuffer.xvr_vg)=1.95 v(xbuffer.xvr_vlevel)=1.95
.nodeset v(xbuffer.xvr_fold)=0.75 v(xbuffer.xvr_d1)=2.2
.nodeset v(xbuffer.xvr.vrs)=1.1 v(xbuffer.xvr.vg)=1.95 v(xbuffer.xvr.vlevel)=1.95
.nodeset v(xbuffer.xvr.fold)=0.75 v(xbuffer.xvr.d1)=2.2

.control
set num_threads=1
* KLU breaks .noise
option sparse
op
let level = v(out)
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
