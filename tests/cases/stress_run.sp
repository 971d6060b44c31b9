* ---------------------------------------------------------------------------
* stress_run.sp - deck around the small cells for the stress script
* ---------------------------------------------------------------------------
.include cells.spice

.subckt dolhold vin vout vcm clk vdd vss
xswitch  vin bot phi1 phi1b vdd vss switch_boot
xhold    x bot vout vcm phi1 phi1b phi2 phi2b vdd vss hold
xamp     vcm x vout vdd vss amplifier
.ends dolhold

vdd      vdd     0       3
xdut     vin vout vcm clk vdd vss dolhold
cload    vout    vss     2p
.end
