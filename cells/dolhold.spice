* ---------------------------------------------------------------------------
* dolhold.spice - sample-and-hold macro top level
* ---------------------------------------------------------------------------

.subckt dolhold vin vout vcm iref clk trim4 trim3 trim2 trim1 trim0 vdd vss

* clock phases
xclock   clk phi1 phi1b phi1e phi1eb phi1r phi1rb phi2 phi2b gap_hold gap_trackb vdd vss clockgen

* input switch
xswitch  vin bot phi1 phi1b vdd vss switch_boot

* sampling network
xhold    x bot vout vcm vr phi1 phi1b phi1e phi1eb phi1r phi2 phi2b gap_hold gap_trackb vdd vss hold

* buffer amplifier
xbuffer  vcm vr x vout phi1rb iref trim4 trim3 trim2 trim1 trim0 vdd vss buffer

.ends dolhold
