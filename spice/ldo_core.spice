* LDO control core
.subckt ldo_core vin vss vref fb vout vo2 nbias pbias ncascode pcascode
xstage1 vin vss vref fb vo1 cc ccp vo2 release nbias pbias ncascode pcascode ldo_stage1
xstage2 vin vss vo1 vo2 nbias pbias ldo_stage2
xffota vin vss vref fb vo1 vo2 nbias ldo_ffota
xsub vin vo1 vout ldo_pass_sub
xdischarge vin vss vo1 vout release nbias pbias ldo_discharge

* cascode Miller capacitors, 1.0 pF each, bottom plates on the low-impedance vout
* Cc is split between the two cascode sources of the output branch. A rising
* vout then pushes vo1 up through the PMOS cascode as hard as a falling vout
* pulls it down through the NMOS one; with one capacitor on cc alone, vo1 rose
* only at the mirror current, and the load step set off a relaxation
* oscillation at -40 C and 3.0 V. 2 pF in all, against 1.5 pF planned, cuts
* the swing of vout that a load step needs to pull vo1 down to the sub pass
* level, which sets the first dip.
xcc cc vout cap_cmim w=26u l=26u
xccp ccp vout cap_cmim w=26u l=26u

* inner Miller capacitor across the main pass, 1.0 pF
* It closes a local loop round the main pass, so that the current into vo2
* moves vout through this capacitor rather than through 100 pF of load, and
* vo2 follows a fast vout step without waiting for the amplifiers.
xcm vo2 vout cap_cmim w=26u l=26u
.ends
