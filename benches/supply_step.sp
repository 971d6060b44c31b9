* ---------------------------------------------------------------------------
* supply_step.sp - held output against a VDD step in hold
* ---------------------------------------------------------------------------

.include ../cells/dolhold.spice

.param step = 0.01

* Two copies of the macro run side by side, one on a quiet supply and one on
* a supply that steps up 100 ns into each measured hold and back after its
* read instant, so that both copies sample on the same supply. Their
* difference is the response, on one time grid, so the solver's own error
* cancels.

* supplies
vquiet   vdd_q   0       pwl(0 0 10n {vdd})
vstepped vdd_s   vjump   pwl(0 0 10n {vdd})
vjump    vjump   0       pwl(0 0 2.601u 0 2.603u {step} 2.981u {step} 2.983u 0
+                            3.601u 0 3.603u {step} 3.981u {step} 3.983u 0
+                            4.601u 0 4.603u {step} 4.981u {step} 4.983u 0)

* reference and common mode stay fixed for both copies
vref     vref    0       {vdd}
iref_q   vref    iref_q  dc 10u
iref_s   vref    iref_s  dc 10u
vcmsrc   vcmsrc  0       {vdd/2}
rcm_q    vcmsrc  vcm_q   1k
rcm_s    vcmsrc  vcm_s   1k

* clock: two warm-up cycles, then three measured ones
vclk     clksrc  0       pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk_q   clksrc  clk_q   100
rclk_s   clksrc  clk_s   100

* trim code 16, the high pin on each copy's own supply as from logic
rtrim4_q vdd_q   trim4_q 1k
rtrim4_s vdd_s   trim4_s 1k
rtrim3_q 0       trim3_q 1k
rtrim3_s 0       trim3_s 1k
rtrim2_q 0       trim2_q 1k
rtrim2_s 0       trim2_s 1k
rtrim1_q 0       trim1_q 1k
rtrim1_s 0       trim1_s 1k
rtrim0_q 0       trim0_q 1k
rtrim0_s 0       trim0_s 1k

* low, middle and high level, changed in mid-track
vinsrc   vinsrc  0       pwl(0 0.2 3.25u 0.2 3.252u {vdd/2} 4.25u {vdd/2} 4.252u {vdd - 0.2})
rin_q    vinsrc  vin_q   500
rin_s    vinsrc  vin_s   500

* both macros and their loads
xquiet   vin_q vout_q vcm_q iref_q clk_q trim4_q trim3_q trim2_q trim1_q trim0_q vdd_q 0 dolhold
xstepped vin_s vout_s vcm_s iref_s clk_s trim4_s trim3_s trim2_s trim1_s trim0_s vdd_s 0 dolhold
cload_q  vout_q  0       2p
cload_s  vout_s  0       2p

.control
set num_threads=1
set wr_singlescale
* every node starts at zero and the supply rises in 10 ns, since a step at
* zero stopped ngspice at ff_hot; the first cycles are warm-up
save vout_q vout_s vdd_q vdd_s
tran 1n 5u uic
let response = v(vout_s) - v(vout_q)
let jump = v(vdd_s) - v(vdd_q)
wrdata supply_step.txt response jump
echo "supply_step_end"
.endc
.end
