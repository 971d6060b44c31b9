* ---------------------------------------------------------------------------
* stability_no_buffer.spice - cells of the bench without the buffer
* ---------------------------------------------------------------------------
.subckt hold x bot vout vcm phi1 phi1b phi1e phi1eb phi1r phi1rb phi2 phi2b vdd vss
xcs    bot  x    cap_cmim w=30u l=30u
.ends hold

.subckt bufferx vcm vr inn out iref trim4 trim3 trim2 trim1 trim0 vdd vss
X6 xota_nsplit gn v2n vss sg13_hv_nmos w=16u l=0.8u
X9 v2p gp xota_psplit vdd sg13_hv_pmos w=30u l=0.8u
.ends bufferx
