* LDO control core
.subckt ldo_core vin vss vref fb vout vo2 nbias pbias ncascode pcascode
xstage1 vin vss vref fb vo1 cc ccp vo2 release boostoff nbias pbias ncascode pcascode ldo_stage1
xstage2 vin vss vo1 vo2 nbias pbias ldo_stage2
xffota vin vss vref fb vo1 vo2 boostoff nbias ldo_ffota
xsub vin vo1 vout ldo_pass_sub
xdischarge vin vss vo1 vout release nbias pbias ldo_discharge

* cascode Miller capacitors, 2.0 pF in all, bottom plates on the low-impedance vout
* 2 pF, against 1.5 pF planned, cuts the swing of vout that a load step needs
* to pull vo1 down to the sub pass level, which sets the first dip. Most of it
* sits on cc. A small part on the PMOS cascode's source lets a rising vout push
* vo1 up as directly as a falling one pulls it down: without it vout rang near
* 10 MHz for 1 us after the 100 pF load step at fast_hot (585 mV above its
* level). That part must move with VIN, though, and on the 10 us ramp to
* 3.0 V stage1's light-load current charges it too slowly: with 1 pF there,
* vout overshot by 12 % at start-up at fast_hot, with 0.25 pF by 4 %.
xcc cc vout cap_cmim w=34.5u l=34.5u     $ 1.75 pF
xccp ccp vout cap_cmim w=13u l=13u       $ 0.25 pF

* inner Miller capacitor across the main pass, 1.0 pF
* It closes a local loop round the main pass, so that the current into vo2
* moves vout through this capacitor rather than through 100 pF of load, and
* vo2 follows a fast vout step without waiting for the amplifiers.
xcm vo2 vout cap_cmim w=26u l=26u
.ends
