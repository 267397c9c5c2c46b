* Regulator whose output rises 50 mV at the end of the release edge and decays with 5 us

.subckt ldo_core vin vss vref fb vout vo2 nbias pbias ncascode pcascode
etarget target vss vol='1.21 + 0.05 * (time > 121u) * exp(-(time - 121u) / 5u) + 0.1m * sin(6.2832e6 * time)'
vsense target drive 0
rout drive vout 2
fsupply vin vss vsense 1
rvo2 vo2 vss 1meg
rfb fb vss 1e12
xstage1 vref vss ldo_test_cascodes
.ends

.subckt ldo_pass_main vin vo2 vout
rmain vin vout 1e12
.ends
