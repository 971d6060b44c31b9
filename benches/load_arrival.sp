* ---------------------------------------------------------------------------
* load_arrival.sp - top plate when a charged DAC load arrives in hold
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

* held input at the top of the range for nine cycles, then at the bottom
binsrc   vinsrc  0       v = min(v(levelsrc), v(vdd))
vlevel   levelsrc 0      pwl(0 {vdd/2} 5.75u {vdd/2} 5.752u {vdd - 0.2} 14.75u {vdd - 0.2} 14.752u {0.2})
rin      vinsrc  vin     500

* DAC load
* It is charged in track and joined to vout at the falling clock edge at the
* pin, at nine levels from 0 to VDD against each input. The levels follow
* the supply during its ramp.
vload    loadlevel 0     pwl(0 {vdd/2}
+                           6.25u {vdd/2} 6.252u 0
+                           7.25u 0 7.252u {0.125*vdd}
+                           8.25u {0.125*vdd} 8.252u {0.25*vdd}
+                           9.25u {0.25*vdd} 9.252u {0.375*vdd}
+                           10.25u {0.375*vdd} 10.252u {0.5*vdd}
+                           11.25u {0.5*vdd} 11.252u {0.625*vdd}
+                           12.25u {0.625*vdd} 12.252u {0.75*vdd}
+                           13.25u {0.75*vdd} 13.252u {0.875*vdd}
+                           14.25u {0.875*vdd} 14.252u {vdd}
+                           15.25u {vdd} 15.252u 0
+                           16.25u 0 16.252u {0.125*vdd}
+                           17.25u {0.125*vdd} 17.252u {0.25*vdd}
+                           18.25u {0.25*vdd} 18.252u {0.375*vdd}
+                           19.25u {0.375*vdd} 19.252u {0.5*vdd}
+                           20.25u {0.5*vdd} 20.252u {0.625*vdd}
+                           21.25u {0.625*vdd} 21.252u {0.75*vdd}
+                           22.25u {0.75*vdd} 22.252u {0.875*vdd}
+                           23.25u {0.875*vdd} 23.252u {vdd})
bload    loadsrc 0       v = v(loadlevel) * v(vdd) / {vdd}
vcharge  charge  0       pulse(0 1 50n 1n 1n 400n 1u)
vjoin    join    0       pulse(0 1 500n 1n 1n 490n 1u)
scharge  loadsrc dac     charge  0       loadswitch
sjoin    dac     vout    join    0       loadswitch
cdac     dac     0       2p
.model loadswitch sw vt=0.5 vh=0 ron=100 roff=1e12

* macro
xdut     vin vout vcm iref clk trim4 trim3 trim2 trim1 trim0 vdd 0 dolhold

.control
set num_threads=1
save vout vin vdd dac xdut.x xdut.vr
tran 0.5n 24u 0 0.5n

* top plate extremes in each hold
echo "cycle vin_v load_v x_min_v x_max_v"
let cycle = 6
while cycle < 24
  let hold_from = cycle*1e-6 + 500e-9
  let hold_to   = cycle*1e-6 + 999e-9
  let level_at  = cycle*1e-6 + 450e-9
  meas tran x_low  min v(xdut.x) from=$&hold_from to=$&hold_to
  meas tran x_high max v(xdut.x) from=$&hold_from to=$&hold_to
  meas tran held   find v(vin) at=$&level_at
  meas tran level  find v(dac) at=$&level_at
  echo "load $&cycle $&held $&level $&x_low $&x_high"
  let cycle = cycle + 1
end
.endc
.end
