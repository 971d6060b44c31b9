* ---------------------------------------------------------------------------
* droop.sp - held output over a lengthened hold at three levels
* ---------------------------------------------------------------------------

.include ../cells/dolhold.spice

* supplies and reference
vdd      vdd     0       pwl(0 0 10n {vdd})
vref     vref    0       {vdd}
iref     vref    iref    dc 10u
vcmsrc   vcmsrc  0       {vdd/2}
rcm      vcmsrc  vcm     1k

* clock: per level two normal cycles, a track and a 2 us hold
vclk     clksrc  0       pwl(0 0 2n {vdd} 0.5u {vdd} 0.502u 0 1u 0 1.002u {vdd} 1.5u {vdd} 1.502u 0
+                            2u 0 2.002u {vdd} 2.5u {vdd} 2.502u 0
+                            4.5u 0 4.502u {vdd} 5u {vdd} 5.002u 0 5.5u 0 5.502u {vdd} 6u {vdd} 6.002u 0
+                            6.5u 0 6.502u {vdd} 7u {vdd} 7.002u 0
+                            9u 0 9.002u {vdd} 9.5u {vdd} 9.502u 0 10u 0 10.002u {vdd} 10.5u {vdd} 10.502u 0
+                            11u 0 11.002u {vdd} 11.5u {vdd} 11.502u 0)
rclk     clksrc  clk     100

* trim code 16
vtrim_hi trim_hi 0       {vdd}
rtrim4   trim_hi trim4   1k
rtrim3   0       trim3   1k
rtrim2   0       trim2   1k
rtrim1   0       trim1   1k
rtrim0   0       trim0   1k

* low, middle and high level
vinsrc   vinsrc  0       pwl(0 0.2 4.4u 0.2 4.402u {vdd/2} 8.9u {vdd/2} 8.902u {vdd - 0.2})
rin      vinsrc  vin     500

* macro and its load
xdut     vin vout vcm iref clk trim4 trim3 trim2 trim1 trim0 vdd 0 dolhold
cload    vout    0       2p

.control
set num_threads=1
* every node starts at zero and the supply rises in 10 ns, since a step at
* zero stopped ngspice at ff_hot; the first cycles are warm-up
save vout
tran 1n 13.6u uic

* change from 0.5 us to 1.5 us into each lengthened hold
meas tran low_start  find v(vout) at=3.0u
meas tran low_end    find v(vout) at=4.0u
meas tran mid_start  find v(vout) at=7.5u
meas tran mid_end    find v(vout) at=8.5u
meas tran high_start find v(vout) at=12.0u
meas tran high_end   find v(vout) at=13.0u
let low_droop  = abs(low_end - low_start) * 1000
let mid_droop  = abs(mid_end - mid_start) * 1000
let high_droop = abs(high_end - high_start) * 1000
let droop = max(low_droop, max(mid_droop, high_droop))
echo "droop_mv = $&droop"
.endc
.end
