* Regulator whose pass devices never conduct

.subckt ldo_core vin vss vref fb vout vo2 nbias pbias ncascode pcascode
rvo2 vin vo2 1meg
rfb fb vss 1e12
rleak vin vout 1e9
xstage1 vref vss ldo_test_cascodes
.ends

.subckt ldo_pass_main vin vo2 vout
rmain vin vout 1e12
.ends
