* Ideal regulator with known figures
* vout is 1.21 V + 0.01 (vin - 1.8 V) with 0.1 mV of 1 MHz ripple, behind 2 ohm.
* vin supplies the output current, the main pass path carries a fixed 100 uA
* and the bias draws 1 uA.

.subckt ldo_core vin vss vref fb vout vo2 nbias pbias ncascode pcascode
etarget target vss vol='1.21 + 0.01 * (v(vin, vss) - 1.8) + 0.1m * sin(6.2832e6 * time)'
vsense target drive 0
rout drive vout 2
fsupply vin vss vsense 1
rvo2 vo2 vss 1meg
rfb fb vss 1e12
xstage1 vref vss ldo_test_cascodes
.ends

.subckt ldo_pass_main vin vo2 vout
imain vin vout pwl(0 100u 1 100u)
.ends
