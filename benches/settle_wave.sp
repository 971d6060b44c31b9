* ---------------------------------------------------------------------------
* settle_wave.sp - settle bench that also writes the held output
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

* rising step, falling step, then a sine moving fast at the sampling instant
.param span = {vdd - 0.4}
.param frequency = 453.125k
.param phase = {asin(0.8) - 2*3.14159265*frequency*0.5e-6}
vsteps   steps   0       pwl(0 0.2 1.75u 0.2 1.752u {vdd - 0.2} 4.75u {vdd - 0.2} 4.752u 0.2)
bvin     vinsrc  0       v = time < 7.9e-6 ? v(steps) : {vdd/2} + {span/2} * sin(2*3.14159265*{frequency}*(time - 8e-6) + {phase})
rin      vinsrc  vin     500

* macro and its load
xdut     vin vout vcm iref clk trim4 trim3 trim2 trim1 trim0 vdd 0 dolhold
cload    vout    0       2p

.control
set num_threads=1
* every node starts at zero and the supply rises in 10 ns, since a step at
* zero stopped ngspice at ff_hot; the first cycles are warm-up
save vout clk
tran 1n 11u uic
set wr_singlescale
wrdata settle_wave.txt v(vout) v(clk)

* each hold starts at the falling clock edge, 501 ns after its track began
meas tran rise_early find v(vout) at=2.901u
meas tran rise_late  find v(vout) at=4.501u
meas tran fall_early find v(vout) at=5.901u
meas tran fall_late  find v(vout) at=7.501u
meas tran move_early find v(vout) at=8.901u
meas tran move_late  find v(vout) at=10.501u
let rise_error = abs(rise_early - rise_late) * 1000
let fall_error = abs(fall_early - fall_late) * 1000
let move_error = abs(move_early - move_late) * 1000
let error = max(rise_error, max(fall_error, move_error))
echo "rise_error_mv = $&rise_error"
echo "fall_error_mv = $&fall_error"
echo "moving_error_mv = $&move_error"
echo "error_mv = $&error"
.endc
.end
