* ---------------------------------------------------------------------------
* function.sp - whole macro from a supply ramp, eight held levels
* ---------------------------------------------------------------------------

.include ../cells/dolhold.spice

* supplies ramp over 5 us with the clock running
vdd      vdd     0       pwl(0 0 5u {vdd})
vref     vref    0       {vdd}
iref     vref    iref    dc 10u
bcm      vcmsrc  0       v = v(vdd) / 2
rcm      vcmsrc  vcm     1k

* clock follows the supply
vclkunit clkunit 0       pulse(0 1 0 2n 2n 498n 1u)
bclk     clksrc  0       v = v(vdd) * v(clkunit)
rclk     clksrc  clk     100

* trim code 16
btrim    trim_hi 0       v = v(vdd)
rtrim4   trim_hi trim4   1k
rtrim3   0       trim3   1k
rtrim2   0       trim2   1k
rtrim1   0       trim1   1k
rtrim0   0       trim0   1k

* eight levels in scrambled order, two clock cycles each, changed in mid-hold;
* the input follows the supply during the ramp and stays within the pin's range
.param span = {vdd - 0.4}
binsrc   vinsrc  0       v = min(v(levelsrc), v(vdd))
vlevel   levelsrc 0      pwl(0 {0.2 + 0.5*span}
+                            5.75u {0.2 + 0.5*span}    5.752u {0.2 + 0.5*span}
+                            7.75u {0.2 + 0.5*span}    7.752u {0.2}
+                            9.75u {0.2}               9.752u {0.2 + span}
+                           11.75u {0.2 + span}       11.752u {0.2 + 0.25*span}
+                           13.75u {0.2 + 0.25*span}  13.752u {0.2 + 0.875*span}
+                           15.75u {0.2 + 0.875*span} 15.752u {0.2 + 0.125*span}
+                           17.75u {0.2 + 0.125*span} 17.752u {0.2 + 0.625*span}
+                           19.75u {0.2 + 0.625*span} 19.752u {0.2 + 0.375*span})
rin      vinsrc  vin     500

* macro and its load
xdut     vin vout vcm iref clk trim4 trim3 trim2 trim1 trim0 vdd 0 dolhold
cload    vout    0       2p

.control
set num_threads=1
save vout vinsrc clk vdd xdut.vr xdut.phi1 xdut.phi1e xdut.phi1r xdut.phi2
tran 1n 22u 0 1n

* an aborted transient fails every figure below
let stop = time[length(time) - 1]
let complete = stop gt 21.99e-6

* held error of the second cycle of each level, 400 ns after the falling clock edge,
* against the input at the end of its track
let worst = 0
let cycle = 7
while cycle < 22
  let at = cycle*1e-6 + 901e-9
  let sampled = cycle*1e-6 + 490e-9

  * A failed meas keeps its old value, and a failed let leaves the old
  * error in place without stopping the run. Removed first, a failed meas
  * leaves no vector, the let fails, and the error stays at 1e6 mV.
  let error = 1e6
  unlet held input
  meas tran held find v(vout) at=$&at
  meas tran input find v(vinsrc) at=$&sampled
  let error = abs(held - input) * 1000
  if error > worst
    let worst = error
  end
  let cycle = cycle + 2
end
if complete = 0
  let worst = 1e6
end
echo "error_mv = $&worst"

* phase gaps of a late cycle, at half supply
meas tran half_supply find v(vdd) at=20u
let half = half_supply / 2
meas tran e_fall  when v(xdut.phi1e)=$&half fall=1 from=20.4u
meas tran p1_fall when v(xdut.phi1)=$&half  fall=1 from=20.4u
meas tran p2_rise when v(xdut.phi2)=$&half  rise=1 from=20.4u
meas tran p2_fall when v(xdut.phi2)=$&half  fall=1 from=20.9u
meas tran r_rise  when v(xdut.phi1r)=$&half rise=1 from=20.9u
meas tran p1_rise when v(xdut.phi1)=$&half  rise=1 from=20.9u
meas tran r_fall  when v(xdut.phi1r)=$&half fall=1 from=20.0u
let gap_sample = (p1_fall - e_fall) * 1e9
let gap_hold   = (p2_rise - p1_fall) * 1e9
let gap_track  = (r_rise - p2_fall) * 1e9
let gap_switch = (p1_rise - p2_fall) * 1e9
let gap_min = min(gap_sample, min(gap_hold, min(gap_track, gap_switch)))
let reset_margin = (e_fall - r_fall) * 1e9
if complete = 0
  let gap_min = -1e6
  let reset_margin = -1e6
end
echo "gap_min_ns = $&gap_min"
echo "gap_sample_ns = $&gap_sample"
echo "gap_hold_ns = $&gap_hold"
echo "gap_track_ns = $&gap_track"
echo "reset_margin_ns = $&reset_margin"

* vr at the sampling instants, and s2 closing after the clamp
* The settled level is vr 5 ns before the next rising clock edge, at the end
* of the hold that follows the sample, when s2 has been open for 500 ns. The
* sample is read 1 ns before s2's gate crosses mid-supply, since its falling
* edge itself moves vr by up to 20 mV for about 2 ns.
let vr_worst = 0
let reset_to_s2 = 1e6
let cycle = 7
while cycle < 22
  let track_at  = cycle*1e-6
  let track_end = cycle*1e-6 + 500e-9
  let hold_from = cycle*1e-6 + 400e-9
  let hold_to   = cycle*1e-6 + 600e-9
  let settled   = cycle*1e-6 + 995e-9

  * Removed first, as above, so that a failed meas keeps the worst value.
  let deviation = 1e6
  let delay = -1e6
  unlet sample_at before_at vr_sample vr_settled clamp_end s2_close
  meas tran sample_at  when v(xdut.phi1e)=$&half fall=1 from=$&hold_from to=$&hold_to
  let before_at = sample_at - 1e-9
  meas tran vr_sample  find v(xdut.vr) at=$&before_at
  meas tran vr_settled find v(xdut.vr) at=$&settled
  let deviation = abs(vr_sample - vr_settled) * 1e6
  meas tran clamp_end  when v(xdut.phi1r)=$&half fall=1 from=$&track_at to=$&track_end
  meas tran s2_close   when v(xdut.phi1e)=$&half rise=1 from=$&track_at to=$&track_end
  let delay = (s2_close - clamp_end) * 1e9
  if deviation > vr_worst
    let vr_worst = deviation
  end
  if delay < reset_to_s2
    let reset_to_s2 = delay
  end
  let cycle = cycle + 1
end
if complete = 0
  let vr_worst = 1e6
  let reset_to_s2 = -1e6
end
echo "vr_deviation_uv = $&vr_worst"
echo "reset_to_s2_ns = $&reset_to_s2"
.endc
.end
