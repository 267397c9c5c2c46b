* LDO sub pass device
.subckt ldo_pass_sub vin vo1 vout
* 0.6 mA at VSG 1.15 V and VSD 0.3 V at slow_cold, with vo1 at its floor
xpass vout vo1 vin vin sg13_hv_pmos w=120u l=0.4u ng=12
.ends
