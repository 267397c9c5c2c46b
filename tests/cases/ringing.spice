* Regulator that rings at 50 kHz with 20 mV of amplitude

.subckt ldo_core vin vss vref fb vout vo2 nbias pbias ncascode pcascode
etarget target vss vol='1.2 + 20m * sin(3.1416e5 * time)'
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
