* ---------------------------------------------------------------------------
* trim_dac.spice - binary current trim into the mirror load
* ---------------------------------------------------------------------------

.subckt trim_dac tunit a b trim4 trim3 trim2 trim1 trim0 vdd vss

* switched units on side a
* Every unit is built from 1 um fingers, so that the narrow-width effect
* scales all units alike. Mixed finger widths put the step at the 15-to-16
* carry at 0.86 mV against 0.60 to 0.67 mV at the other codes.
xunit0   src0   tunit  vss   vss   sg13_hv_nmos w=1u    l=4u    ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; 1 unit
xunit1   src1   tunit  vss   vss   sg13_hv_nmos w=2u    l=4u    ng=2  as=0.68p ad=0.38p ps=5.36u  pd=2.76u  ; 2 units
xunit2   src2   tunit  vss   vss   sg13_hv_nmos w=4u    l=4u    ng=4  as=1.06p ad=0.76p ps=8.12u  pd=5.52u  ; 4 units
xunit3   src3   tunit  vss   vss   sg13_hv_nmos w=8u    l=4u    ng=8  as=1.82p ad=1.52p ps=13.64u pd=11.04u ; 8 units
xunit4   src4   tunit  vss   vss   sg13_hv_nmos w=16u   l=4u    ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u ; 16 units
xswitch0 a      trim0  src0  vss   sg13_hv_nmos w=1u    l=0.45u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xswitch1 a      trim1  src1  vss   sg13_hv_nmos w=1u    l=0.45u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xswitch2 a      trim2  src2  vss   sg13_hv_nmos w=1u    l=0.45u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xswitch3 a      trim3  src3  vss   sg13_hv_nmos w=1u    l=0.45u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xswitch4 a      trim4  src4  vss   sg13_hv_nmos w=1u    l=0.45u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* fixed 16 units on side b
xfixed   srcf   tunit  vss   vss   sg13_hv_nmos w=16u   l=4u    ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u ; code 16 balances it
xswitchf b      vdd    srcf  vss   sg13_hv_nmos w=1u    l=0.45u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u  ; matches the on switch

.ends trim_dac
