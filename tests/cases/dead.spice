* Regulator whose pass devices never conduct
.subckt ldo_bias vin vss nbias pbias ncascode pcascode
rbias vin vss 1.8meg
rnbias nbias vss 1meg
rpbias pbias vss 1meg
rncascode ncascode vss 1meg
rpcascode pcascode vss 1meg
.ends

.subckt ldo_core vin vss vref fb vout vo2 nbias pbias ncascode pcascode
rvo2 vin vo2 1meg
rfb fb vss 1e12
rleak vin vout 1e9
xstage1 vref vss ldo_test_cascodes
.ends

.subckt ldo_pass_main vin vo2 vout
rmain vin vout 1e12
.ends

.subckt ldo_divider vout fb vss
rtop vout fb 1.5meg
rbottom fb vss 1.5meg
.ends

* cascodes under the names that dcreg probes, a few nA from vref
.subckt ldo_test_cascodes vref vss
xcasnf vref vref vss vss sg13_hv_nmos w=0.3u l=10u
xcasnr vref vref vss vss sg13_hv_nmos w=0.3u l=10u
.ends
