* Ideal regulator whose main pass stand-in swings 1.5 mA +- 0.3 mA with a 40 us
* period, so the sub pass share goes up and down: no settling tail
* vout is 1.21 V with 0.1 mV of 1 MHz ripple, behind 2 ohm. vin supplies the
* rest of the output current through the sub pass stand-in.

.subckt ldo_core vin vss vref fb vout vo2 nbias pbias ncascode pcascode
etarget target vss vol='1.21 + 0.1m * sin(6.2832e6 * time)'
vsense target drive 0
rout drive vout 2
fsupply vin vss vsense 1
rvo2 vo2 vss 1meg
rfb fb vss 1e12
xstage1 vref vss ldo_test_cascodes
.ends

.subckt ldo_pass_main vin vo2 vout
bmain vin vout i = 1.5m + 0.3m * sin(6.2832 * time / 40u)
.ends
