* ---------------------------------------------------------------------------
* sfdr.sp - 64 held samples of a coherent full-scale sine
* ---------------------------------------------------------------------------

.include ../cells/dolhold.spice

* supplies and reference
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

* 29 periods in 64 samples
vinsrc   vinsrc  0       sin({vdd/2} {(vdd - 0.4)/2} 453.125k)
rin      vinsrc  vin     500

* macro and its load
xdut     vin vout vcm iref clk trim4 trim3 trim2 trim1 trim0 vdd 0 dolhold
cload    vout    0       2p

.control
set num_threads=1
* every node starts at zero and the supply rises in 10 ns, since a step at
* zero stopped ngspice at ff_hot; the first cycles are warm-up
save vout
tran 1n 68u uic

* four cycles to settle, then one sample 400 ns into each hold, on a 1 ns grid
linearize v(vout)
let index = 0
while index < 64
  let point = (index + 4)*1000 + 901
  let sample = v(vout)[point]
  echo "sfdr_sample $&index $&sample"
  let index = index + 1
end
.endc
.end
