* LDO second stage
.subckt ldo_stage2 vin vss vo1 vo2 nbias pbias

* build the local reference
* I_ON is not taken from I_B, which spreads 0.53 to 1.8 times over the corners
* and by about 10 % over mismatch. The loop holds gate one VGS of xsense above
* vss, so xres carries VGS/R, which moves little over the corners because VT
* and rhigh both fall with temperature. nbias only feeds the error node.
xres gate vss vss rhigh w=0.5u l=2000u ; 6.5 Mohm, 80 nA through xdrive at tt
xsense fold gate degen vss sg13_hv_nmos w=2u l=4u ; 8 um2 keeps its VT spread near 0.5 % of VGS
xdegen degen vss vss rhigh w=0.5u l=620u ; 2 Mohm, cuts the loop gain at fast_hot to about a quarter
xfold fold fold vin vin sg13_hv_pmos w=2u l=8u ; unit density of xturn
xturn ref_err fold vin vin sg13_hv_pmos w=2u l=8u ; 1:1 with xfold
xerr ref_err nbias vss vss sg13_hv_nmos w=2u l=4u ; one nbias unit, still above the need of xunit at slow_cold
xunit ref_err ref_err vin vin sg13_hv_pmos w=0.8u l=16u ; unit of 20 nA at tt, 12.8 um2 for matching
xdrivea gate ref_err vin vin sg13_hv_pmos w=0.8u l=16u ; four units
xdriveb gate ref_err vin vin sg13_hv_pmos w=0.8u l=16u
xdrivec gate ref_err vin vin sg13_hv_pmos w=0.8u l=16u
xdrived gate ref_err vin vin sg13_hv_pmos w=0.8u l=16u

* set the dominant pole on ref_err
* With much less cap here the loop rings at fast_hot, where nbias and so the
* loop gain are highest.
xcref ref_err vin cap_cmim w=36u l=36u ; 1.9 pF

* start the reference
* The cap holds ref_err near VIN at power-up and the single nbias unit would
* take about 70 us to pull it down at slow_cold. kick stays high until the
* units conduct, and xstart pulls ref_err down meanwhile. kick is released by
* a current ratio rather than a VT, so that the release stays clear of the
* operating point at slow_cold under mismatch.
xkick kick pbias vin vin sg13_hv_pmos w=0.3u l=8u ; under a tenth of pbias, 3 nA at tt
xkickoff kick bref vss vss sg13_hv_nmos w=1u l=8u ; copy of xmd, 40 nA at tt against 3 nA
xstart ref_err kick vss vss sg13_hv_nmos w=0.5u l=2u ; a few uA, small gate

* pull up vo2
xupa vo2 ref_err vin vin sg13_hv_pmos w=0.8u l=16u ; eight units, 160 nA at tt
xupb vo2 ref_err vin vin sg13_hv_pmos w=0.8u l=16u
xupc vo2 ref_err vin vin sg13_hv_pmos w=0.8u l=16u
xupd vo2 ref_err vin vin sg13_hv_pmos w=0.8u l=16u
xupe vo2 ref_err vin vin sg13_hv_pmos w=0.8u l=16u
xupf vo2 ref_err vin vin sg13_hv_pmos w=0.8u l=16u
xupg vo2 ref_err vin vin sg13_hv_pmos w=0.8u l=16u
xuph vo2 ref_err vin vin sg13_hv_pmos w=0.8u l=16u

* sense the sub pass current
xm15a down vo1 m15_1 vin sg13_hv_pmos w=0.84u l=0.4u ; 7 in series at the sub pass L, sub pass / 1000
xm15b m15_1 vo1 m15_2 vin sg13_hv_pmos w=0.84u l=0.4u
xm15c m15_2 vo1 m15_3 vin sg13_hv_pmos w=0.84u l=0.4u
xm15d m15_3 vo1 m15_4 vin sg13_hv_pmos w=0.84u l=0.4u
xm15e m15_4 vo1 m15_5 vin sg13_hv_pmos w=0.84u l=0.4u
xm15f m15_5 vo1 m15_6 vin sg13_hv_pmos w=0.84u l=0.4u
xm15g m15_6 vo1 vin vin sg13_hv_pmos w=0.84u l=0.4u

* mirror it 3:1 onto vo2 as the pull-down
* The pull-down balances the pull-up at I_ON, 3000 times the pull-up current.
xm13a down down vss vss sg13_hv_nmos w=1.3u l=10u ; 13 um2 units, small enough to keep the pole of down above 3 MHz
xm13b down down vss vss sg13_hv_nmos w=1.3u l=10u
xm13c down down vss vss sg13_hv_nmos w=1.3u l=10u
xm14 vo2 down vss vss sg13_hv_nmos w=1.3u l=10u ; one unit

* no pull-down boost
* On a load step the feedforward OTA's pull-down, biased from a sub pass
* replica, drives vo2 down. A boost here, which mirrored the excess of a sub
* pass replica over about 1.4 I_ON onto vo2, fired near the operating point
* when mismatch brought I_ON near its threshold, in bursts of a 2 MHz cycle.
* With it cut, no load-step undershoot grew (Design notes, Closing the design
* over corners and crossings).

* copy the reference for the pull-up boost and the start-up
xrefa bref ref_err vin vin sg13_hv_pmos w=0.8u l=16u ; two units, 40 nA at tt
xrefb bref ref_err vin vin sg13_hv_pmos w=0.8u l=16u
xmd bref bref vss vss sg13_hv_nmos w=1u l=8u ; 8 um2 of gate holds bref against the swing of rise

* pull-up boost, sub pass current below about 0.2 I_ON
* The deficit of the replica against 80 nA is mirrored x25 onto vo2. At light
* load vo2 sits at VIN, so the mirror output carries nothing.
xmua rise vo1 mu_1 vin sg13_hv_pmos w=0.3u l=0.4u ; 3 in series, sub pass / 1200
xmub mu_1 vo1 mu_2 vin sg13_hv_pmos w=0.3u l=0.4u
xmuc mu_2 vo1 vin vin sg13_hv_pmos w=0.3u l=0.4u
xmusa rise bref vss vss sg13_hv_nmos w=1u l=8u ; two copies of xmd, 80 nA
xmusb rise bref vss vss sg13_hv_nmos w=1u l=8u
xmrise rise rise vin vin sg13_hv_pmos w=0.5u l=1u ; takes the deficit
xmpu vo2 rise vin vin sg13_hv_pmos w=12.5u l=1u ; x25

.ends
