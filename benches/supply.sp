* ---------------------------------------------------------------------------
* supply.sp - mean VDD current over 16 clocked cycles
* ---------------------------------------------------------------------------

.include ../cells/dolhold.spice

* supplies and reference; IREF comes from its own supply
vdd      vdd     0       pwl(0 0 10n {vdd})
vref     vref    0       {vdd}
iref     vref    iref    dc 10u
vcmsrc   vcmsrc  0       {vdd/2}
rcm      vcmsrc  vcm     1k

* clock
vclk     clksrc  0       pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk     clksrc  clk     100

* trim code 16
vtrim_hi trim_hi 0       {vdd}
rtrim4   trim_hi trim4   1k
rtrim3   0       trim3   1k
rtrim2   0       trim2   1k
rtrim1   0       trim1   1k
rtrim0   0       trim0   1k

* full-scale sine at 29/64 of the sample rate
vinsrc   vinsrc  0       sin({vdd/2} {(vdd - 0.4)/2} 453.125k)
rin      vinsrc  vin     500

* macro and its load
xdut     vin vout vcm iref clk trim4 trim3 trim2 trim1 trim0 vdd 0 dolhold
cload    vout    0       2p

.control
set num_threads=1
* every node starts at zero and the supply rises in 10 ns, since a step at
* zero stopped ngspice at ff_hot; the first cycles are warm-up
save i(vdd) i(vref)
tran 1n 18u uic
meas tran supply_mean avg i(vdd) from=2u to=18u
meas tran reference_mean avg i(vref) from=2u to=18u
let idd = -supply_mean * 1e6
let iref_seen = -reference_mean * 1e6
echo "idd_ua = $&idd"
echo "iref_ua = $&iref_seen"
.endc
.end
