* ---------------------------------------------------------------------------
* iref_sensitivity.sp - held mid-scale error at one IREF and trim code
* ---------------------------------------------------------------------------

.include ../cells/dolhold.spice

.param iref = 10u
.param code = 16

* supplies ramp over 5 us with the clock running
vdd      vdd     0       pwl(0 0 5u {vdd})
vref     vref    0       {vdd}
ibias    vref    iref    dc {iref}
bcm      vcmsrc  0       v = v(vdd) / 2
rcm      vcmsrc  vcm     1k

* clock follows the supply
vclkunit clkunit 0       pulse(0 1 0 2n 2n 498n 1u)
bclk     clksrc  0       v = v(vdd) * v(clkunit)
rclk     clksrc  clk     100

* trim pins from the code, on the supply as from logic
* Each bit is put in parentheses, because ngspice pastes a braced
* expression into a B source without them.
btrim4   trimsrc4 0      v = v(vdd) * ({floor(code/16)})
btrim3   trimsrc3 0      v = v(vdd) * ({floor(code/8) - 2*floor(code/16)})
btrim2   trimsrc2 0      v = v(vdd) * ({floor(code/4) - 2*floor(code/8)})
btrim1   trimsrc1 0      v = v(vdd) * ({floor(code/2) - 2*floor(code/4)})
btrim0   trimsrc0 0      v = v(vdd) * ({code - 2*floor(code/2)})
rtrim4   trimsrc4 trim4  1k
rtrim3   trimsrc3 trim3  1k
rtrim2   trimsrc2 trim2  1k
rtrim1   trimsrc1 trim1  1k
rtrim0   trimsrc0 trim0  1k

* input at mid-scale
binsrc   vinsrc  0       v = v(vdd) / 2
rin      vinsrc  vin     500

* macro and its load
xdut     vin vout vcm iref clk trim4 trim3 trim2 trim1 trim0 vdd 0 dolhold
cload    vout    0       2p

.control
set num_threads=1
save vout vinsrc vdd trim4 trim3 trim2 trim1 trim0

* At reltol 1e-4 the error of codes 0 and 31 moved by up to 2.2 uV from one
* cycle to the next, as solver noise of either sign, so the run is tightened.
option reltol=1e-5
tran 0.5n 10u 0 0.5n

* an aborted transient fails every figure below
let stop = time[length(time) - 1]
let complete = stop gt 9.99e-6

* held error of the last two holds, 400 ns after the falling clock edge
* meas keeps seven digits, so the difference is taken first. Read from
* v(vout) alone, the error would be rounded to 1 uV. A failed meas keeps
* its old value, so each result is removed first and a failed one leaves
* the error at 1e6 mV.
let offset = (v(vout) - v(vinsrc)) * 1000
let error = 1e6
let cycle_change = 1e6
unlet held held_before
meas tran held        find offset at=9.901u
meas tran held_before find offset at=8.901u
let error = held
let cycle_change = abs(held - held_before) * 1000
if complete = 0
  let error = 1e6
  let cycle_change = 1e6
end
echo "error_mv = $&error"
echo "cycle_change_uv = $&cycle_change"

* code on the pins at the end
let last = length(time) - 1
let pins = 16*v(trim4)[last] + 8*v(trim3)[last] + 4*v(trim2)[last] + 2*v(trim1)[last] + v(trim0)[last]
let code_read = pins / v(vdd)[last]
echo "code_read = $&code_read"
.endc
.end
