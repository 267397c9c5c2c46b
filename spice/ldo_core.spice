* LDO control core
.subckt ldo_core vin vss vref fb vout vo2 nbias pbias ncascode pcascode
xstage1 vin vss vref fb vo1 cc vo2 release nbias pbias ncascode pcascode ldo_stage1
xstage2 vin vss vo1 vo2 nbias pbias ldo_stage2
xffota vin vss vref fb vo1 vo2 nbias ldo_ffota
xsub vin vo1 vout ldo_pass_sub
xdischarge vin vss vo1 vout release nbias ldo_discharge

* cascode Miller capacitor, 1.5 pF, bottom plate on the low-impedance vout
xcc cc vout cap_cmim w=31.6u l=31.6u

* inner Miller capacitor across the main pass, 1.0 pF
* It closes a local loop round the main pass, so that the current into vo2
* moves vout through this capacitor rather than through 100 pF of load, and
* vo2 follows a fast vout step without waiting for the amplifiers.
xcm vo2 vout cap_cmim w=26u l=26u
.ends
