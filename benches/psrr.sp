* ---------------------------------------------------------------------------
* psrr.sp - held output against supply ripple during hold
* ---------------------------------------------------------------------------

.include ../cells/dolhold.spice

.param ripple = 0

* supply: steady part, then during each hold a step up and down, one period
* at 1 MHz and six at 10 MHz, all of amplitude ripple
* Each level's hold starts at 2.5, 7 and 11.5 us; scripts/psrr.py reads the
* windows from the same times.
vdd      vdd     vstep   pwl(0 0 10n {vdd})
vstep    vstep   vsine   pwl(0 0
+                            2.8u 0 2.82u {ripple} 3.8u {ripple} 3.82u 0
+                            7.3u 0 7.32u {ripple} 8.3u {ripple} 8.32u 0
+                            11.8u 0 11.82u {ripple} 12.8u {ripple} 12.82u 0)
bsine    vsine   0       v = {ripple} * (
+          ((time > 4.8u  && time < 5.8u)  ? sin(2*pi*1e6*(time - 4.8u))   : 0)
+        + ((time > 9.3u  && time < 10.3u) ? sin(2*pi*1e6*(time - 9.3u))   : 0)
+        + ((time > 13.8u && time < 14.8u) ? sin(2*pi*1e6*(time - 13.8u))  : 0)
+        + ((time > 5.85u && time < 6.45u) ? sin(2*pi*1e7*(time - 5.85u))  : 0)
+        + ((time > 10.35u && time < 10.95u) ? sin(2*pi*1e7*(time - 10.35u)) : 0)
+        + ((time > 14.85u && time < 15.45u) ? sin(2*pi*1e7*(time - 14.85u)) : 0))

* reference and common mode stay quiet
vref     vref    0       {vdd}
iref     vref    iref    dc 10u
vcmsrc   vcmsrc  0       {vdd/2}
rcm      vcmsrc  vcm     1k

* clock: two normal cycles, then per level a track and a 4 us hold
vclk     clksrc  0       pwl(0 0 2n {vdd} 0.5u {vdd} 0.502u 0 1u 0 1.002u {vdd} 1.5u {vdd} 1.502u 0
+                            2u 0 2.002u {vdd} 2.5u {vdd} 2.502u 0
+                            6.5u 0 6.502u {vdd} 7u {vdd} 7.002u 0
+                            11u 0 11.002u {vdd} 11.5u {vdd} 11.502u 0)
rclk     clksrc  clk     100

* trim code 16, the high pin on the rippled supply as from logic
rtrim4   vdd     trim4   1k
rtrim3   0       trim3   1k
rtrim2   0       trim2   1k
rtrim1   0       trim1   1k
rtrim0   0       trim0   1k

* low, middle and high level
vinsrc   vinsrc  0       pwl(0 0.2 6.4u 0.2 6.402u {vdd/2} 10.9u {vdd/2} 10.902u {vdd - 0.2})
rin      vinsrc  vin     500

* macro and its load
xdut     vin vout vcm iref clk trim4 trim3 trim2 trim1 trim0 vdd 0 dolhold
cload    vout    0       2p

.control
set num_threads=1
set wr_singlescale
save vout vdd

* the same transient without and with ripple; the difference is the response
* every node starts at zero and the supply rises in 10 ns, since a step at
* zero stopped ngspice at ff_hot; the first cycles are warm-up
tran 1n 15.5u uic
wrdata psrr_quiet.txt v(vout) v(vdd)
destroy all
* 50 mV compressed the response by 2.4 dB at ss_cold against the small-signal
* figure, so the ripple stays at 10 mV; the difference still lies 100 times
* above the numerical noise of about 1 uV
alterparam ripple = 0.01
reset
tran 1n 15.5u uic
wrdata psrr_ripple.txt v(vout) v(vdd)
echo "psrr_end"
.endc
.end
