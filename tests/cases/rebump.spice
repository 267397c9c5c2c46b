* Regulator that overshoots after VIN returns
* With the restart bench's 20 us off time VIN ramps up again at 190 us. vout
* rises to 1.30 V from 200 to 230 us, before the settling window opens at
* 240 us, and to 1.24 V from 250 to 260 us, inside it.

.subckt ldo_core vin vss vref fb vout vo2 nbias pbias ncascode pcascode
etarget target vss vol='1.21 + 0.09 * (time > 200u) * (time < 230u) + 0.03 * (time > 250u) * (time < 260u) + 0.1m * sin(6.2832e6 * time)'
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
