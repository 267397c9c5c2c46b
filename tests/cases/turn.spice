* Loop whose phase gathers a turn below its crossover
* stage 1: 1 mS into 200 kohm and 795.8 pF, a pole at 1 kHz
* lead: a zero at 55 kHz and a pole at 2 MHz
* notch: 1 - 1.25 times a band-pass at 300 kHz with Q 0.7, whose zeros lie in
* the right half plane, so the phase falls by a whole turn while the gain dips
* under 0 dB and comes back
* two poles at 2 MHz, unity gain to vout around 1.2 V; divider 10 kohm over
* 10 kohm into 1 pF at the amplifier input

.subckt ldo_core vin vss vref fb vout vo2 nbias pbias ncascode pcascode
gfirst vss first vref fb 1m
rfirst first vss 200k
cfirst first vss 795.8p

blead leadin vss v=v(first)
rleadtop leadin lead 100k
cleadtop leadin lead 28.94p
rleadbottom lead vss 2827.4

bnotch notchin vss v=v(lead) / 0.027497
lnotch notchin notchl 281.45u
cnotch notchl notchr 1n
rnotch notchr vss 757.9
bturned turned vss v=v(notchin) - 1.25 * v(notchr)

rpole1 turned pole1 1k
cpole1 pole1 vss 79.58p
bpole pole1out vss v=v(pole1)
rpole2 pole1out pole2 1k
cpole2 pole2 vss 79.58p
bout vout vss v=1.2 + v(pole2)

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
