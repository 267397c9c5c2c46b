* Regulator netlist that lacks its divider
.subckt ldo_bias vin vss nbias pbias ncascode pcascode
rbias vin vss 1.8meg
.ends

.subckt ldo_core vin vss vref fb vout vo2 nbias pbias ncascode pcascode
etarget target vss vol='1.21'
rout target vout 2
xstage1 vref vss ldo_test_cascodes
.ends

.subckt ldo_pass_main vin vo2 vout
rmain vin vout 1e12
.ends

* cascodes under the names that dcreg probes, a few nA from vref
.subckt ldo_test_cascodes vref vss
xcasnf vref vref vss vss sg13_hv_nmos w=0.3u l=10u
xcasnr vref vref vss vss sg13_hv_nmos w=0.3u l=10u
.ends
