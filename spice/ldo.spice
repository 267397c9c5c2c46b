* LDO regulator
.subckt ldo vin vout vref vss
xbias vin vss nbias pbias ncascode pcascode ldo_bias
xcore vin vss vref fb vout vo2 nbias pbias ncascode pcascode ldo_core
xmain vin vo2 vout ldo_pass_main
xdivider vout fb vss ldo_divider
.ends
