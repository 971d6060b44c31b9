* ---------------------------------------------------------------------------
* settle_stand_in.spice - piecewise-linear macro for the settle measures
* ---------------------------------------------------------------------------

* steps in V/us, residual slopes in mV/ns, vr moves in mV
.param rise_rate  = 8
.param fall_rate  = 6
.param rise_slope = 0.02
.param fall_slope = 0.05
.param move_slope = 0.03
.param rise_vr    = 0.1
.param move_vr    = 0.4

.subckt dolhold vin vout vcm iref clk trim4 trim3 trim2 trim1 trim0 vdd vss

* held output
* Each residual crosses its read instant 1 ns into a 100 ns ramp of known slope.
vout     vout    vss     pwl(0 1.6 2.52e-6 1.6 {2.52e-6 + 1.4e-6/rise_rate} 3.0
+                            2.85e-6 {3.0 + 50e-3*rise_slope} 2.95e-6 {3.0 - 50e-3*rise_slope}
+                            3.2e-6 3.0005 5.4e-6 3.0005 5.401e-6 1.6
+                            5.52e-6 1.6 {5.52e-6 + 1.4e-6/fall_rate} 0.2
+                            5.85e-6 {0.2 - 50e-3*fall_slope} 5.95e-6 {0.2 + 50e-3*fall_slope}
+                            6.2e-6 0.2002 8.4e-6 0.2002 8.401e-6 1.6
+                            8.52e-6 1.6 8.6e-6 1.65
+                            8.85e-6 {1.65 + 50e-3*move_slope} 8.95e-6 {1.65 - 50e-3*move_slope}
+                            9.2e-6 1.6503 11e-6 1.6503)

* common-mode level
vvr      vr      vss     pwl(0 1.2 2.901e-6 1.2 4.501e-6 {1.2 + 1e-3*rise_vr}
+                            5e-6 1.2 8.901e-6 1.2 10.501e-6 {1.2 + 1e-3*move_vr} 11e-6 {1.2 + 1e-3*move_vr})

* sampling phase, through half supply at 8.502 us
vphi1e   phi1e   vss     pwl(0 3.3 8.5015e-6 3.3 8.5025e-6 0)

* loads
rvin     vin     vss     1meg
rvcm     vcm     vss     1meg
riref    iref    vss     10k

.ends dolhold
