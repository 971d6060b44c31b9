* ---------------------------------------------------------------------------
* buffer.spice - gain-boosted OTA with bias and trim
* ---------------------------------------------------------------------------

.include ota.spice
.include booster_lower.spice
.include booster_upper.spice
.include bias.spice
.include trim_dac.spice
.include vr_follower.spice

.subckt buffer vcm vr inn out phi1rb iref trim4 trim3 trim2 trim1 trim0 vdd vss

xota     vr  inn out a b v1n v2n v1p v2p gn gp pbias nsink nclamp vcasn vsplitn ncas vdd vss ota
xlower   v1n v2n gn pbias nbias ncas vdd vss                                 booster_lower
xupper   v1p v2p gp nbias pbias pcas vdd vss                                 booster_upper
xbias    iref pbias nbias nsink nclamp vcasn vsplitn ncas pcas tunit vdd vss        bias
xtrim    tunit a b trim4 trim3 trim2 trim1 trim0 vdd vss                     trim_dac
xvr      vcm vr phi1rb nbias pbias ncas vdd vss                              vr_follower

.ends buffer
