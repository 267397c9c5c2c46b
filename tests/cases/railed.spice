* Regulator whose output is stuck at vin

.subckt ldo_core vin vss vref fb vout vo2 nbias pbias ncascode pcascode
rvo2 vo2 vss 1meg
rfb fb vss 1e12
xstage1 vref vss ldo_test_cascodes
.ends

.subckt ldo_pass_main vin vo2 vout
rmain vin vout 1
.ends
