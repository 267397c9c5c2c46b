* LDO main pass device
.subckt ldo_pass_main vin vo2 vout
* 10 mA at VSD 0.3 V and vo2 near 0.1 V at slow_cold, minimum hv length
xpass vout vo2 vin vin sg13_hv_pmos w=700u l=0.4u ng=70

* wire loads, gate bus and output strap
xwvo2 vo2 vin cparasitic c=20f
xwvout vout vin cparasitic c=40f
.ends
