* Two-pole loop with a known phase margin
* stage 1: 1 mS into 100 kohm and 100 pF; stage 2: 1 mS into 10 kohm and 10 pF
* around 1.2 V; divider 10 kohm over 10 kohm into 1 pF at the amplifier input
.subckt ldo_bias vin vss nbias pbias ncascode pcascode
rbias vin vss 1.8meg
rnbias nbias vss 1meg
rpbias pbias vss 1meg
rncascode ncascode vss 1meg
rpcascode pcascode vss 1meg
.ends

.subckt ldo_core vin vss vref fb vout vo2 nbias pbias ncascode pcascode
gfirst vss first vref fb 1m
rfirst first vss 100k
cfirst first vss 100p
gsecond vss vout first vss 1m
vlevel level vss 1.2
rsecond vout level 10k
csecond vout vss 10p
cinput fb vss 1p
rvo2 vo2 vss 1meg
xstage1 vref vss ldo_test_cascodes
.ends

.subckt ldo_pass_main vin vo2 vout
rmain vin vout 1e12
.ends

.subckt ldo_divider vout fb vss
rtop vout fb 10k
rbottom fb vss 10k
.ends

* cascodes under the names that dcreg probes, a few nA from vref
.subckt ldo_test_cascodes vref vss
xcasnf vref vref vss vss sg13_hv_nmos w=0.3u l=10u
xcasnr vref vref vss vss sg13_hv_nmos w=0.3u l=10u
.ends
