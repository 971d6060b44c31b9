* ---------------------------------------------------------------------------
* ota.spice - current-mirror OTA with triode mirrors
* ---------------------------------------------------------------------------

.subckt ota inp inn out a b v1n v2n v1p v2p gn gp pbias vcasn vsplitn vsplitp vdd vss

* tail and input pair
xtail      tail   pbias   vdd    vdd  sg13_hv_pmos w=24u  l=2u   ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; 24 uA, 0.45 V left across it at ss_cold
xin1       a      inp     tail   tail sg13_hv_pmos w=24u  l=4u   ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; 96 um2 for 0.46 mV sigma each; gm/I near 5 holds the crossover below 9 MHz at ff_cold
xin2       b      inn     tail   tail sg13_hv_pmos w=24u  l=4u   ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; bulk on the tail keeps both gates free of body effect

* self-cascode reference, pull-down side
xrefa_top  a      a       v1n    vss  sg13_hv_nmos w=12u  l=1.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; twice the triode width
xrefa_bot  v1n    a       vss    vss  sg13_hv_nmos w=6u   l=1.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; triode; L = 1.5u lifts V1n to about 0.1 V and cuts its mismatch, longer costs phase margin

* self-cascode reference, cross side
xrefb_top  b      b       v1nb   vss  sg13_hv_nmos w=12u  l=1.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; same load as side a
xrefb_bot  v1nb   b       vss    vss  sg13_hv_nmos w=6u   l=1.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* cross mirror
xcross_top crossc b       vxn    vss  sg13_hv_nmos w=12u  l=1.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 1:1 copy of side b
xcross_bot vxn    b       vss    vss  sg13_hv_nmos w=6u   l=1.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xcross_cas c      vcasn   crossc vss  sg13_hv_nmos w=12u  l=1u   ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; holds crossc near the level of b, 4 % copy error without it

* self-cascode reference, pull-up side
xrefp_top  c      c       v1p    vdd  sg13_hv_pmos w=24u  l=1u   ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; twice the triode width
xrefp_bot  v1p    c       vdd    vdd  sg13_hv_pmos w=12u  l=1u   ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; triode, V1p near VDD - 0.1 V

* output branch
xoutp_tri  v2p    c       vdd    vdd  sg13_hv_pmos w=24u  l=1u   ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; B = 2, triode at V1p
xoutp_cas  psplit gp      v2p    vdd  sg13_hv_pmos w=120u l=0.8u ng=6 as=28.8p ad=22.8p ps=162.88u pd=122.28u ; weak inversion, saturated with 0.1 V across
xoutp_spl  out    vsplitp psplit vdd  sg13_hv_pmos w=120u l=0.8u ng=6 as=28.8p ad=22.8p ps=162.88u pd=122.28u ; takes the high drain voltage off the boosted cascode
xoutn_spl  out    vsplitn nsplit vss  sg13_hv_nmos w=60u  l=0.8u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u ; takes the high drain voltage off the boosted cascode
xoutn_cas  nsplit gn      v2n    vss  sg13_hv_nmos w=60u  l=0.8u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u ; weak inversion, saturated with 0.1 V across
xoutn_tri  v2n    a       vss    vss  sg13_hv_nmos w=12u  l=1.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; B = 2, triode at V1n, same L as its reference

.ends ota
