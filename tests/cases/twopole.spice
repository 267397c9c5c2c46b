* Two-pole loop with a known phase margin
* stage 1: 1 mS into 100 kohm and 100 pF; stage 2: 1 mS into 10 kohm and 10 pF
* around 1.2 V with 0.1 mV of 1 MHz ripple; divider 10 kohm over 10 kohm into
* 1 pF at the amplifier input

.subckt ldo_core vin vss vref fb vout vo2 nbias pbias ncascode pcascode
gfirst vss first vref fb 1m
rfirst first vss 100k
cfirst first vss 100p
gsecond vss vout first vss 1m
vlevel level vss dc 1.2 sin(1.2 0.1m 1meg)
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
