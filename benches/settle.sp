* ---------------------------------------------------------------------------
* settle.sp - full-scale steps into a lengthened hold
* ---------------------------------------------------------------------------

.include ../cells/dolhold.spice

* supplies and reference
vdd      vdd     0       pwl(0 0 10n {vdd})
vref     vref    0       {vdd}
iref     vref    iref    dc 10u
vcmsrc   vcmsrc  0       {vdd/2}
rcm      vcmsrc  vcm     1k

* clock: two normal cycles, then three tracks each followed by a 2.5 us hold
vclk     clksrc  0       pwl(0 0 2n {vdd} 0.5u {vdd} 0.502u 0 1u 0 1.002u {vdd} 1.5u {vdd} 1.502u 0
+                            2u 0 2.002u {vdd} 2.5u {vdd} 2.502u 0
+                            5u 0 5.002u {vdd} 5.5u {vdd} 5.502u 0
+                            8u 0 8.002u {vdd} 8.5u {vdd} 8.502u 0)
rclk     clksrc  clk     100

* trim code 16
vtrim_hi trim_hi 0       {vdd}
rtrim4   trim_hi trim4   1k
rtrim3   0       trim3   1k
rtrim2   0       trim2   1k
rtrim1   0       trim1   1k
rtrim0   0       trim0   1k

* input steps, then the sine
* The sine rises through mid-scale when S2 opens, about 1 ns after the falling
* clock edge at 8.501 us, so the sampling instant falls on its steepest point.
.param span = {vdd - 0.4}
.param frequency = 453.125k
.param sampling = 8.502u
vsteps   steps   0       pwl(0 0.2 1.75u 0.2 1.752u {vdd - 0.2} 4.75u {vdd - 0.2} 4.752u 0.2)
bvin     vinsrc  0       v = time < 7.9e-6 ? v(steps) : {vdd/2} + {span/2} * sin(2*3.14159265*{frequency}*(time - {sampling}))
rin      vinsrc  vin     500

* macro and its load
xdut     vin vout vcm iref clk trim4 trim3 trim2 trim1 trim0 vdd 0 dolhold
cload    vout    0       2p

.control
set num_threads=1
* every node starts at zero and the supply rises in 10 ns, since a step at
* zero stopped ngspice at ff_hot; the first cycles are warm-up
save vout vinsrc xdut.vr xdut.phi1e
tran 1n 11u uic

* an aborted transient fails every figure below
let complete = 0
let stop = time[length(time) - 1]
let complete = stop gt 10.99e-6

* A failed meas keeps its old value and a failed let leaves the old figure in
* place, so every figure starts at a void value and its inputs are removed.
let rise_error = 1e6
let fall_error = 1e6
let move_error = 1e6
let rise_slope = 1e6
let fall_slope = 1e6
let move_slope = 1e6
let rise_slew = -1e6
let fall_slew = -1e6
let vr_error = 1e6
let input_slope = -1e6

* read instants, 400 ns and 2 us into each hold
* Each hold starts at the falling clock edge, 501 ns after its track began.
meas tran rise_start find v(vout)    at=2.501u
meas tran rise_early find v(vout)    at=2.901u
meas tran rise_late  find v(vout)    at=4.501u
meas tran fall_start find v(vout)    at=5.501u
meas tran fall_early find v(vout)    at=5.901u
meas tran fall_late  find v(vout)    at=7.501u
meas tran move_early find v(vout)    at=8.901u
meas tran move_late  find v(vout)    at=10.501u
let rise_error = abs(rise_early - rise_late) * 1000
let fall_error = abs(fall_early - fall_late) * 1000
let move_error = abs(move_early - move_late) * 1000

* residual slope, central difference over 10 ns about each read instant
meas tran rise_before find v(vout)   at=2.896u
meas tran rise_after  find v(vout)   at=2.906u
meas tran fall_before find v(vout)   at=5.896u
meas tran fall_after  find v(vout)   at=5.906u
meas tran move_before find v(vout)   at=8.896u
meas tran move_after  find v(vout)   at=8.906u
let rise_slope = abs(rise_after - rise_before) * 1000 / 10
let fall_slope = abs(fall_after - fall_before) * 1000 / 10
let move_slope = abs(move_after - move_before) * 1000 / 10

* slew rate from 20 to 80 % of each step, park level to the late value
let rise_low  = rise_start + 0.2 * (rise_late - rise_start)
let rise_high = rise_start + 0.8 * (rise_late - rise_start)
let fall_low  = fall_start + 0.2 * (fall_late - fall_start)
let fall_high = fall_start + 0.8 * (fall_late - fall_start)
meas tran rise_t20 when v(vout)=$&rise_low  cross=1 from=2.501u
meas tran rise_t80 when v(vout)=$&rise_high cross=1 from=2.501u
meas tran fall_t20 when v(vout)=$&fall_low  cross=1 from=5.501u
meas tran fall_t80 when v(vout)=$&fall_high cross=1 from=5.501u
let rise_slew = 0.6 * abs(rise_late - rise_start) / (rise_t80 - rise_t20) / 1e6
let fall_slew = 0.6 * abs(fall_late - fall_start) / (fall_t80 - fall_t20) / 1e6

* vr moves the held output one to one between the read instants
meas tran vr_rise_early find v(xdut.vr) at=2.901u
meas tran vr_rise_late  find v(xdut.vr) at=4.501u
meas tran vr_fall_early find v(xdut.vr) at=5.901u
meas tran vr_fall_late  find v(xdut.vr) at=7.501u
meas tran vr_move_early find v(xdut.vr) at=8.901u
meas tran vr_move_late  find v(xdut.vr) at=10.501u
let vr_error = max(abs(vr_rise_early - vr_rise_late), max(abs(vr_fall_early - vr_fall_late), abs(vr_move_early - vr_move_late))) * 1000

* input slope when s2 opens, against the sine's steepest
meas tran phase_high find v(xdut.phi1e) at=8.3u
let phase_half = phase_high / 2
meas tran sample_time when v(xdut.phi1e)=$&phase_half fall=1 from=8.4u
let sample_before = sample_time - 1e-9
let sample_after  = sample_time + 1e-9
meas tran input_before find v(vinsrc) at=$&sample_before
meas tran input_after  find v(vinsrc) at=$&sample_after
let input_slope = (input_after - input_before) / 2e-9 / 1e6

* void figures of an aborted run or of an output that never stepped
let error = max(rise_error, max(fall_error, move_error))
let slope = max(rise_slope, max(fall_slope, move_slope))
let slew_ratio = fall_slew / rise_slew
let stepped = 0
let stepped = abs(rise_late - rise_start) gt 0.5 and abs(fall_late - fall_start) gt 0.5
if complete = 0 or stepped = 0
  let error = 1e6
  let slope = 1e6
  let rise_slew = -1e6
  let fall_slew = -1e6
  let slew_ratio = -1e6
end
echo "rise_error_mv = $&rise_error"
echo "fall_error_mv = $&fall_error"
echo "moving_error_mv = $&move_error"
echo "error_mv = $&error"
echo "rise_slope_mv_per_ns = $&rise_slope"
echo "fall_slope_mv_per_ns = $&fall_slope"
echo "moving_slope_mv_per_ns = $&move_slope"
echo "slope_mv_per_ns = $&slope"
echo "rise_slew_v_per_us = $&rise_slew"
echo "fall_slew_v_per_us = $&fall_slew"
echo "slew_ratio = $&slew_ratio"
echo "vr_error_mv = $&vr_error"
echo "input_slope_v_per_us = $&input_slope"
.endc
.end
