* ---------------------------------------------------------------------------
* ota.sp - open-loop gain of the buffer in a DC servo
* ---------------------------------------------------------------------------

.param vtarget = 1.65

* supplies and reference
vdd      vdd     0       {vdd}
vref     vref    0       {vdd}
iref     vref    iref    dc 10u
vcmsrc   vcmsrc  0       {vdd/2}
rcm      vcmsrc  vcm     1k
ccm      vcm     0       10p

* trim code 16
vtrim_hi trim_hi 0       {vdd}
rtrim4   trim_hi trim4   1k
rtrim3   0       trim3   1k
rtrim2   0       trim2   1k
rtrim1   0       trim1   1k
rtrim0   0       trim0   1k

* servo holds the output at vtarget and opens above 1 mHz
vtarget  target  0       {vtarget}
eerror   error   0       out target 1
rservo   error   slow    1g
cservo   slow    0       1
einn     servo   vr      slow 0 1
vstim    inn     servo   dc 0 ac 1

* device under test and its load
xdut     vcm vr inn out 0 iref trim4 trim3 trim2 trim1 trim0 vdd 0 buffer
cload    out     0       2.4p

.control
set num_threads=1
op
let supply = v(vdd)
let level_high = supply - 0.2
let level_mid = supply / 2
set level_high = "$&level_high"
set level_mid = "$&level_mid"

* three output levels
set gains = ( )
foreach level 0.2 $level_mid $level_high
  alterparam vtarget = $level
  reset
  ac dec 5 0.1 1k
  meas ac gain_db find vdb(out) at=1
  set gains = ( $gains "$&gain_db" )
end

let gain_low  = $gains[1]
let gain_mid  = $gains[2]
let gain_high = $gains[3]
let gain_edge = min(gain_low, gain_high)
echo "gain_low_db = $&gain_low"
echo "gain_high_db = $&gain_high"
echo "gain_mid_db = $&gain_mid"
echo "gain_edge_db = $&gain_edge"
.endc
.end
