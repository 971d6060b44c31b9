dolhold stress bench
* ---------------------------------------------------------------------------
* stress.sp - terminal voltages of the input switch and hold devices
* ---------------------------------------------------------------------------

.include ../cells/dolhold.spice

* supplies
* The supply ramps over 2 us because the operating point of the whole macro
* does not converge at full supply. The bench sources follow the ramp.
vdd      vdd     0       pwl(0 0 2u {vdd})
vvss     vss     0       0
bref     vref    0       v = v(vdd)
iref     vref    iref    dc 10u
bcm      vcmsrc  0       v = v(vdd) / 2
rcm      vcmsrc  vcm     1k

* clock, high = track
vclkunit clkunit 0       pulse(0 1 0 2n 2n 498n 1u)
bclk     clksrc  0       v = v(vdd) * v(clkunit)
rclk     clksrc  clk     100

* trim code 16
btrim    trim_hi 0       v = v(vdd)
rtrim4   trim_hi trim4   1k
rtrim3   vss     trim3   1k
rtrim2   vss     trim2   1k
rtrim1   vss     trim1   1k
rtrim0   vss     trim0   1k

* input sequence
* A full-scale sine at 29/64 MHz runs up to 7.75 us, then full-scale samples
* alternate, then VIN sits at 0 V and at VDD for three cycles each. Every
* change falls in mid-hold.
.param span  = {vdd - 0.4}
.param fin   = 453.125k
.param vturn = {vdd/2 + span/2*sin(2*3.14159265*fin*7.75u)}
bvin     vinsrc  0       v = v(vdd) / {vdd} * (time < 7.75u ? {vdd/2} + {span/2}*sin(2*3.14159265*{fin}*time) : v(steps))
vsteps   steps   0       pwl(0 {vturn}
+                            7.75u {vturn}          7.752u {0.2}
+                            8.75u {0.2}            8.752u {vdd - 0.2}
+                            9.75u {vdd - 0.2}      9.752u {0.2}
+                           10.75u {0.2}           10.752u {vdd - 0.2}
+                           11.75u {vdd - 0.2}     11.752u {0.2}
+                           12.75u {0.2}           12.752u {vdd - 0.2}
+                           13.75u {vdd - 0.2}     13.752u 0
+                           16.75u 0               16.752u {vdd})
rin      vinsrc  vin     500

* macro and its load
xdut     vin vout vcm iref clk trim4 trim3 trim2 trim1 trim0 vdd vss dolhold
cload    vout    vss     2p

.control
set num_threads=1
set filetype=binary

* Every net of the switch and hold cells, and the nets they connect to. The
* post script finds the devices in the netlist and fails on a missing net.
save vdd vss vin vout vcm xdut.vr
+    xdut.bot xdut.x xdut.phi1 xdut.phi1b xdut.phi1e xdut.phi1eb
+    xdut.phi1r xdut.phi2 xdut.phi2b xdut.gap_hold xdut.gap_trackb
+    xdut.xswitch.g xdut.xswitch.t xdut.xswitch.b xdut.xswitch.n xdut.xswitch.y
+    xdut.xswitch.a1 xdut.xswitch.a2 xdut.xswitch.e xdut.xswitch.e1 xdut.xswitch.eb
+    xdut.xswitch.lb xdut.xswitch.l1 xdut.xswitch.lt xdut.xswitch.well
+    xdut.xswitch.ob xdut.xswitch.ib
+    xdut.xhold.park
tran 1n 20u
write stress.raw
.endc
.end
