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
save vdd vss vin vout vcm xdut.bot xdut.x
+    xdut.phi1 xdut.phi1b xdut.phi1e xdut.phi1eb xdut.phi1r xdut.phi1rb xdut.phi2 xdut.phi2b
+    xdut.xswitch.g xdut.xswitch.t xdut.xswitch.b xdut.xswitch.n xdut.xswitch.y
+    xdut.xswitch.a1 xdut.xswitch.a2 xdut.xswitch.e xdut.xswitch.e1 xdut.xswitch.eb
+    xdut.xswitch.lb xdut.xswitch.l1 xdut.xswitch.lt xdut.xhold.park
tran 0.5n 20u

* widest span between the terminals of one device
define larger(p,q) (p + q + abs(p - q)) / 2
define span2(p,q) vecmax(abs(p - q))
define span3(p,q,r) larger(span2(p, q), larger(span2(p, r), span2(q, r)))
define span4(p,q,r,s) larger(span3(p, q, r), larger(span2(s, p), larger(span2(s, q), span2(s, r))))

* input switch
let switch_xs1  = span4(v(vin), v(xdut.xswitch.g), v(xdut.bot), v(vss))
let switch_xcb  = span2(v(xdut.xswitch.t), v(xdut.xswitch.b))
let switch_xd1p = span4(v(xdut.xswitch.a1), v(xdut.phi1b), v(vdd), v(vdd))
let switch_xd1n = span4(v(xdut.xswitch.a1), v(xdut.phi1b), v(vss), v(vss))
let switch_xd1c = span2(v(xdut.xswitch.a1), v(vss))
let switch_xd2p = span4(v(xdut.xswitch.a2), v(xdut.xswitch.a1), v(vdd), v(vdd))
let switch_xd2n = span4(v(xdut.xswitch.a2), v(xdut.xswitch.a1), v(vss), v(vss))
let switch_xe1p = span4(v(xdut.xswitch.e1), v(xdut.phi1b), v(vdd), v(vdd))
let switch_xe2p = span4(v(xdut.xswitch.e), v(xdut.xswitch.a2), v(xdut.xswitch.e1), v(vdd))
let switch_xe1n = span4(v(xdut.xswitch.e), v(xdut.phi1b), v(vss), v(vss))
let switch_xe2n = span4(v(xdut.xswitch.e), v(xdut.xswitch.a2), v(vss), v(vss))
let switch_xebp = span4(v(xdut.xswitch.eb), v(xdut.xswitch.e), v(vdd), v(vdd))
let switch_xebn = span4(v(xdut.xswitch.eb), v(xdut.xswitch.e), v(vss), v(vss))
let switch_xl1p = span4(v(xdut.xswitch.l1), v(xdut.phi1), v(vdd), v(vdd))
let switch_xl2p = span4(v(xdut.xswitch.lb), v(xdut.xswitch.a1), v(xdut.xswitch.l1), v(vdd))
let switch_xl1n = span4(v(xdut.xswitch.lb), v(xdut.phi1), v(vss), v(vss))
let switch_xl2n = span4(v(xdut.xswitch.lb), v(xdut.xswitch.a1), v(vss), v(vss))
let switch_xltp = span4(v(xdut.xswitch.lt), v(xdut.xswitch.lb), v(vdd), v(vdd))
let switch_xltn = span4(v(xdut.xswitch.lt), v(xdut.xswitch.lb), v(vss), v(vss))
let switch_xmb0 = span4(v(xdut.xswitch.b), v(xdut.xswitch.eb), v(vss), v(vss))
let switch_xmb1 = span4(v(xdut.xswitch.b), v(xdut.xswitch.a2), v(vss), v(vss))
let switch_xmbn = span4(v(vin), v(xdut.xswitch.e), v(xdut.xswitch.b), v(vss))
let switch_xmbp = span4(v(vin), v(xdut.xswitch.eb), v(xdut.xswitch.b), v(vdd))
let switch_xmc  = span4(v(vdd), v(xdut.xswitch.g), v(xdut.xswitch.t), v(xdut.xswitch.t))
let switch_xmg  = span4(v(xdut.xswitch.g), v(xdut.xswitch.n), v(xdut.xswitch.t), v(xdut.xswitch.t))
let switch_xmn1 = span4(v(xdut.xswitch.n), v(xdut.xswitch.g), v(xdut.xswitch.t), v(xdut.xswitch.t))
let switch_xmnn = span4(v(xdut.xswitch.n), v(xdut.xswitch.lt), v(xdut.xswitch.b), v(vss))
let switch_xmnp = span4(v(xdut.xswitch.n), v(xdut.xswitch.lb), v(xdut.xswitch.b), v(vdd))
let switch_xmyp = span4(v(xdut.xswitch.y), v(xdut.phi1b), v(vdd), v(vdd))
let switch_xmyn = span4(v(xdut.xswitch.y), v(xdut.phi1b), v(xdut.xswitch.b), v(vss))
let switch_xmyq = span4(v(xdut.xswitch.y), v(xdut.phi1), v(xdut.xswitch.b), v(vdd))
let switch_xmpc = span4(v(xdut.xswitch.g), v(vdd), v(xdut.xswitch.y), v(vss))

* sampling network
let hold_xcs    = span2(v(xdut.x), v(xdut.bot))
let hold_xs2    = span4(v(xdut.x), v(xdut.phi1e), v(vcm), v(vss))
let hold_xs2d   = span4(v(xdut.x), v(xdut.phi1eb), v(xdut.x), v(vss))
let hold_xs5n   = span4(v(xdut.x), v(xdut.phi1r), v(vcm), v(vss))
let hold_xs5p   = span4(v(xdut.x), v(xdut.phi1rb), v(vcm), v(vdd))
let hold_xs3n   = span4(v(xdut.bot), v(xdut.phi2), v(vout), v(vss))
let hold_xs3p   = span4(v(xdut.bot), v(xdut.phi2b), v(vout), v(vdd))
let hold_xs4n   = span4(v(vout), v(xdut.phi1), v(xdut.xhold.park), v(vss))
let hold_xs4p   = span4(v(vout), v(xdut.phi1b), v(xdut.xhold.park), v(vdd))
let hold_xrpu   = span3(v(vdd), v(xdut.xhold.park), v(vss))
let hold_xrpd   = span2(v(xdut.xhold.park), v(vss))
let hold_xcpark = span2(v(xdut.xhold.park), v(vss))
let hold_xcvcm  = span2(v(vcm), v(vss))

set devices = ( switch_xs1 switch_xcb switch_xd1p switch_xd1n switch_xd1c switch_xd2p switch_xd2n )
set devices = ( $devices switch_xe1p switch_xe2p switch_xe1n switch_xe2n switch_xebp switch_xebn )
set devices = ( $devices switch_xl1p switch_xl2p switch_xl1n switch_xl2n switch_xltp switch_xltn )
set devices = ( $devices switch_xmb0 switch_xmb1 switch_xmbn switch_xmbp switch_xmc switch_xmg )
set devices = ( $devices switch_xmn1 switch_xmnn switch_xmnp switch_xmyp switch_xmyn switch_xmyq switch_xmpc )
set devices = ( $devices hold_xcs hold_xs2 hold_xs2d hold_xs5n hold_xs5p hold_xs3n hold_xs3p )
set devices = ( $devices hold_xs4n hold_xs4p hold_xrpu hold_xrpd hold_xcpark hold_xcvcm )

let worst = 0
set worst_device = none
foreach device $devices
  if $device > worst
    let worst = $device
    set worst_device = $device
  end
end
echo "max_device_v = $&worst"
echo "largest span on $worst_device"

* The boosted gate of xs1 and the drain of xmpc sit up to VIN + VDD above
* their grounded bulk. Repeat the search without these two pairs and log it.
let switch_xs1  = larger(span3(v(vin), v(xdut.xswitch.g), v(xdut.bot)), larger(span2(v(vin), v(vss)), span2(v(xdut.bot), v(vss))))
let switch_xmpc = larger(span3(v(xdut.xswitch.g), v(vdd), v(xdut.xswitch.y)), larger(span2(v(vdd), v(vss)), span2(v(xdut.xswitch.y), v(vss))))
let rest = 0
set rest_device = none
foreach device $devices
  if $device > rest
    let rest = $device
    set rest_device = $device
  end
end
echo "without those pairs the largest span is $&rest V on $rest_device"

* excursion of the top plate beyond the rails
let above = vecmax(v(xdut.x) - v(vdd))
let below = vecmax(v(vss) - v(xdut.x))
let x_excursion = larger(0, larger(above, below))
echo "x_excursion_v = $&x_excursion"
.endc
.end
