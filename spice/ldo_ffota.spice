* LDO feedforward OTA
.subckt ldo_ffota vin vss vref fb vo1 vo2 nbias

* vo1 is left open on purpose. The bias stays fixed, so the pull-up on a load release never waits for vo1
* to fall, and the idle current is already within budget without scaling.

* pbias reference
xpb1 pb nbias pb1 vss sg13_hv_nmos w=2u l=4u        $ I_B/4 from four stacked unit sinks
xpb2 pb1 nbias pb2 vss sg13_hv_nmos w=2u l=4u       $ stack member
xpb3 pb2 nbias pb3 vss sg13_hv_nmos w=2u l=4u       $ stack member
xpb4 pb3 nbias vss vss sg13_hv_nmos w=2u l=4u       $ stack member
xdpb pb pb vin vin sg13_hv_pmos w=1u l=4u           $ I_B/4 diode, long for a quiet pbias

* fb follower
* The cascode xcgf folds the follower so that yf can sit near vin while xf stays near fb + VSG, which
* keeps the loop alive from 1.5 V to 3.0 V. Its gate is nbias, not xf, to avoid a dead state at power-up.
xm1fa zf fb xf xf sg13_hv_pmos w=12u l=0.5u         $ follower half, 2x xm3f sets I3 = I_M1/2 at balance
xm1fb zf fb xf xf sg13_hv_pmos w=12u l=0.5u         $ follower half, separate for matching
xcgf yf nbias zf vss sg13_hv_nmos w=8u l=0.5u       $ I_B/4 cascode, wide so zf sits about 0.1 V up
xzf1 zf nbias zf1 vss sg13_hv_nmos w=2u l=4u        $ I_B/2 sink, two unit devices stacked
xzf2 zf1 nbias vss vss sg13_hv_nmos w=2u l=4u       $ stack member
xpyf yf pb vin vin sg13_hv_pmos w=1u l=4u           $ I_B/4 load of yf, copy of xdpb
xm2f xf yf vin vin sg13_hv_pmos w=4u l=0.5u         $ feeds I_M1 + I3, 25 uA at +200 mV, small gate for speed
xm3f nf vref xf xf sg13_hv_pmos w=12u l=0.5u        $ cross device, W/L 24 sets the pull-up at 1.5 V
xdnf1 nf nf vss vss sg13_hv_nmos w=1.5u l=1.5u      $ diode for I3, 2.25 um2 units for matching
xdnf2 nf nf vss vss sg13_hv_nmos w=1.5u l=1.5u      $ diode half

* vref follower
xm1ra zr vref xr xr sg13_hv_pmos w=12u l=0.5u       $ as xm1fa
xm1rb zr vref xr xr sg13_hv_pmos w=12u l=0.5u       $ as xm1fb
xcgr yr nbias zr vss sg13_hv_nmos w=8u l=0.5u       $ as xcgf
xzr1 zr nbias zr1 vss sg13_hv_nmos w=2u l=4u        $ as xzf1
xzr2 zr1 nbias vss vss sg13_hv_nmos w=2u l=4u       $ stack member
xpyr yr pb vin vin sg13_hv_pmos w=1u l=4u           $ as xpyf
xm2r xr yr vin vin sg13_hv_pmos w=4u l=0.5u         $ as xm2f
xm3r nr fb xr xr sg13_hv_pmos w=12u l=0.5u          $ as xm3f
xdnr1 nr nr vss vss sg13_hv_nmos w=1.5u l=1.5u      $ as xdnf1
xdnr2 nr nr vss vss sg13_hv_nmos w=1.5u l=1.5u      $ diode half

* pull-up into vo2
xmnf1 pf nf vss vss sg13_hv_nmos w=1.5u l=1.5u      $ 1:1 copy of I3 from the fb side
xmnf2 pf nf vss vss sg13_hv_nmos w=1.5u l=1.5u      $ copy half
xdpf pf pf vin vin sg13_hv_pmos w=3u l=1.5u         $ diode, W/L 2 carries 20 uA at 1.5 V
xmup vo2 pf vin vin sg13_hv_pmos w=3u l=1.5u        $ 1:1, small drain on vo2

* pull-down from vo2
xmdn1 vo2 nr vss vss sg13_hv_nmos w=1.5u l=1.5u     $ 1:1 copy of I3 from the vref side
xmdn2 vo2 nr vss vss sg13_hv_nmos w=1.5u l=1.5u     $ copy half
.ends
