* Parts shared by the test regulators

* bias stand-in that draws 1 uA at 1.8 V
.subckt ldo_bias vin vss nbias pbias ncascode pcascode
rbias vin vss 1.8meg
rnbias nbias vss 1meg
rpbias pbias vss 1meg
rncascode ncascode vss 1meg
rpcascode pcascode vss 1meg
.ends

* cascodes under the names that dcreg probes, a few nA from vref
.subckt ldo_test_cascodes vref vss
xcasnf vref vref vss vss sg13_hv_nmos w=0.3u l=10u
xcasnr vref vref vss vss sg13_hv_nmos w=0.3u l=10u
.ends
