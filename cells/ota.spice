* ---------------------------------------------------------------------------
* ota.spice - current-mirror OTA with triode mirrors
* ---------------------------------------------------------------------------

.subckt ota inp inn out a b v1n v2n v1p v2p gn gp pbias nsink nclamp vcasn vsplitn vsplitp vdd vss

* tail and input pair
xtail      tail   pbias   vdd    vdd  sg13_hv_pmos w=48u  l=2u   ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u ; 48 uA, 0.67 V across it at ss_cold in hold with the gates at VR
xin1       a      inp     tail   tail sg13_hv_pmos w=48u  l=5u   ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; 24 uA against the mirror errors; L = 5u keeps the crossover near 5 MHz
xin2       b      inn     tail   tail sg13_hv_pmos w=48u  l=5u   ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u ; bulk on the tail keeps both gates free of body effect

* fixed sinks
* Three quarters of each pair current go to long, low gm/I sinks, so the
* triode mirrors carry 6 uA and their current errors reach the input
* through twice the pair gm.
xsinka     a      nsink   vss    vss  sg13_hv_nmos w=24u  l=16u  ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; 18 uA, overdrive near 0.6 V
xsinkb     b      nsink   vss    vss  sg13_hv_nmos w=24u  l=16u  ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; 384 um2 keeps its share near 0.2 mV

* starve clamps
* While the pair steers its whole tail to one side, the other sink would pull
* its mirror node to ground, and the recovery rang for 200 ns. The clamp holds
* the node near 0.65 V and stays off above 0.8 V.
xclampa    vdd    nclamp  a      vss  sg13_hv_nmos w=10u  l=1u   ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; low Vgs at 18 uA
xclampb    vdd    nclamp  b      vss  sg13_hv_nmos w=10u  l=1u   ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* self-cascode reference, pull-down side
xrefa_top  a      a       v1n    vss  sg13_hv_nmos w=6u   l=1.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; twice the triode width
xrefa_bot  v1n    a       vss    vss  sg13_hv_nmos w=3u   l=1.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; triode; L = 1.5u lifts V1n to about 0.1 V, longer costs phase margin

* self-cascode reference, cross side
xrefb_top  b      b       v1nb   vss  sg13_hv_nmos w=6u   l=1.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; same load as side a
xrefb_bot  v1nb   b       vss    vss  sg13_hv_nmos w=3u   l=1.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* cross mirror
xcross_top crossc b       vxn    vss  sg13_hv_nmos w=6u   l=1.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; 1:1 copy of side b
xcross_bot vxn    b       vss    vss  sg13_hv_nmos w=3u   l=1.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xcross_cas c      vcasn   crossc vss  sg13_hv_nmos w=6u   l=1u   ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; holds crossc near the level of b, 4 % copy error without it

* self-cascode reference, pull-up side
xrefp_top  c      c       v1p    vdd  sg13_hv_pmos w=12u  l=1u   ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; twice the triode width
xrefp_bot  v1p    c       vdd    vdd  sg13_hv_pmos w=6u   l=1u   ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; triode, V1p near VDD - 0.1 V

* output branch
xoutp_tri  v2p    c       vdd    vdd  sg13_hv_pmos w=6u   l=1u   ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; B = 1, triode at V1p
xoutp_cas  psplit gp      v2p    vdd  sg13_hv_pmos w=30u  l=0.8u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u ; weak inversion, saturated with 0.1 V across
xoutp_spl  out    vsplitp psplit vdd  sg13_hv_pmos w=30u  l=0.8u ng=2 as=10.2p ad=5.7p ps=61.36u pd=30.76u ; takes the high drain voltage off the boosted cascode
xoutn_spl  out    vsplitn nsplit vss  sg13_hv_nmos w=16u  l=0.8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; takes the high drain voltage off the boosted cascode
xoutn_cas  nsplit gn      v2n    vss  sg13_hv_nmos w=16u  l=0.8u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; weak inversion, saturated with 0.1 V across
xoutn_tri  v2n    a       vss    vss  sg13_hv_nmos w=3u   l=1.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; B = 1, the reference's own finger; a wider finger drifted 20 uV/K against it

.ends ota
