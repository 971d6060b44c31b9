* ---------------------------------------------------------------------------
* stub_dolhold.spice - resistive stand-in for the trim search tests
* ---------------------------------------------------------------------------
.subckt dolhold vin vout vcm iref clk trim4 trim3 trim2 trim1 trim0 vdd vss

* input to output
rpass   vin    vout   1k

* trim weights, 0.42 mV a code at 3.3 V
rbit4   trim4  vout   491k
rbit3   trim3  vout   982k
rbit2   trim2  vout   1.964meg
rbit1   trim1  vout   3.928meg
rbit0   trim0  vout   7.857meg

* offset with mismatch, supply and temperature
xsink   vout   vcm    sink   vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
rsink   sink   vss    400k

* reference current load
rref    iref   vss    10k

.ends dolhold
