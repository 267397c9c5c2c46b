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

* pull up vo2 from the feed
xupa vo2 ref_err feed vin sg13_hv_pmos w=0.8u l=16u ; eight units, 160 nA at tt
xupb vo2 ref_err feed vin sg13_hv_pmos w=0.8u l=16u
xupc vo2 ref_err feed vin sg13_hv_pmos w=0.8u l=16u
xupd vo2 ref_err feed vin sg13_hv_pmos w=0.8u l=16u
xupe vo2 ref_err feed vin sg13_hv_pmos w=0.8u l=16u
xupf vo2 ref_err feed vin sg13_hv_pmos w=0.8u l=16u
xupg vo2 ref_err feed vin sg13_hv_pmos w=0.8u l=16u
xuph vo2 ref_err feed vin sg13_hv_pmos w=0.8u l=16u

* standby level of the main pass
* Below I_ON vo2 rests where the main pass idles at about 70 times one
* finger's standby current, not at VIN. The pull-ups draw from feed, which
* six main pass fingers on vo2 supply, so they deliver at most 6/70 of the
* main pass current and starve as vo2 nears the standby level; the OTA
* feeds its linear pull-up the same way. The return units sit one VSG of the
* shift device below standby, so they pull vo2 down from above that level
* and are off once vo2 is below it.
xstandby standby standby vin vin sg13_hv_pmos w=10u l=0.4u ; one main pass finger
xshift shifted shifted standby vin sg13_hv_pmos w=4u l=2u ; unit of the return
xstandbysink shifted nbias vss vss sg13_hv_nmos w=0.5u l=46u ; I_B/46, about 1 nA at tt
xreturna retlim shifted vo2 vin sg13_hv_pmos w=4u l=2u ; four units, 4 I_B/46 at the standby level
xreturnb retlim shifted vo2 vin sg13_hv_pmos w=4u l=2u
xreturnc retlim shifted vo2 vin sg13_hv_pmos w=4u l=2u
xreturnd retlim shifted vo2 vin sg13_hv_pmos w=4u l=2u
xretlim retlim nbias vss vss sg13_hv_nmos w=5u l=1u ; about four nbias units, 160 nA at tt: caps the return while the hold keeps vo2 at VIN, in 5 um2 of gate on nbias
xfeeda feed vo2 vin vin sg13_hv_pmos w=20u l=0.4u ng=2 ; six main pass fingers, few, since their gates load vo2
xfeedb feed vo2 vin vin sg13_hv_pmos w=20u l=0.4u ng=2
xfeedc feed vo2 vin vin sg13_hv_pmos w=20u l=0.4u ng=2

* bypass the feed while VIN ramps
* Once stage1 lets vo2 go, VIN may still be ramping, and a starved feed let
* vo2 lag behind it, so the main pass conducted a few uA into vout: 6.2 %
* of overshoot at start-up at fast_hot with no load. The switch supplies the
* pull-ups from vin until ramp, charged at I_B/2 into its capacitor, catches
* up with VIN; that rate stays below the slowest ramp of VIN at every corner.
xbypass feed ramp vin vin sg13_hv_pmos w=2u l=0.4u ; switch, small gate against coupling from vin
xrampup ramp pbias vin vin sg13_hv_pmos w=1u l=4u ; I_B/2
xrampleak ramp vss vss vss sg13_hv_nmos w=0.3u l=0.45u ; off, pA leak, keeps ramp low while the bias is dead
xrampcap ramp vss cap_cmim w=12u l=12u ; 0.21 pF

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
* load the feed starves it at the standby level.
xmua rise vo1 mu_1 vin sg13_hv_pmos w=0.3u l=0.4u ; 3 in series, sub pass / 1200
xmub mu_1 vo1 mu_2 vin sg13_hv_pmos w=0.3u l=0.4u
xmuc mu_2 vo1 vin vin sg13_hv_pmos w=0.3u l=0.4u
xmusa rise bref vss vss sg13_hv_nmos w=1u l=8u ; two copies of xmd, 80 nA
xmusb rise bref vss vss sg13_hv_nmos w=1u l=8u
xmrise rise rise vin vin sg13_hv_pmos w=0.5u l=1u ; takes the deficit
xmpu vo2 rise feed vin sg13_hv_pmos w=12.5u l=1u ; x25

.ends
