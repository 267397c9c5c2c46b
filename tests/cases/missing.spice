* Regulator netlist that lacks its divider

.subckt ldo_core vin vss vref fb vout vo2 nbias pbias ncascode pcascode
etarget target vss vol='1.21'
rout target vout 2
xstage1 vref vss ldo_test_cascodes
.ends

.subckt ldo_pass_main vin vo2 vout
rmain vin vout 1e12
.ends
