* LDO first stage
.subckt ldo_stage1 vin vss vref fb vo1 cc topr vo2 release boostoff nbias pbias ncascode pcascode

* tail, 100 nA
xtail tail pbias vin vin sg13_hv_pmos w=5u l=4u    $ 2.5 units of pbias, weak inversion so VSD 0.15 V is enough at 1.5 V

* input pair, n-well on the common source
* four instances a side in common centroid, 4.8 um2 each, 1.45 mV sigma for the pair
xinf1 foldf fb tail tail sg13_hv_pmos w=4u l=1.2u
xinf2 foldf fb tail tail sg13_hv_pmos w=4u l=1.2u
xinf3 foldf fb tail tail sg13_hv_pmos w=4u l=1.2u
xinf4 foldf fb tail tail sg13_hv_pmos w=4u l=1.2u
xinr1 cc vref tail tail sg13_hv_pmos w=4u l=1.2u
xinr2 cc vref tail tail sg13_hv_pmos w=4u l=1.2u
xinr3 cc vref tail tail sg13_hv_pmos w=4u l=1.2u
xinr4 cc vref tail tail sg13_hv_pmos w=4u l=1.2u

* fold sinks, 120 nA each as three copies of nbias at the unit's W/L
* separate instances of 128 um2, so each draws its own mismatch; the hv NMOS
* has 7 mV um of VT mismatch, and these sinks set most of the stage's offset
xsinkf1 foldf nbias vss vss sg13_hv_nmos w=8u l=16u
xsinkf2 foldf nbias vss vss sg13_hv_nmos w=8u l=16u
xsinkf3 foldf nbias vss vss sg13_hv_nmos w=8u l=16u
xsinkr1 cc nbias vss vss sg13_hv_nmos w=8u l=16u
xsinkr2 cc nbias vss vss sg13_hv_nmos w=8u l=16u
xsinkr3 cc nbias vss vss sg13_hv_nmos w=8u l=16u

* NMOS cascodes, 70 nA at the unit density of ncascode
xcasnf mirror ncascode foldf vss sg13_hv_nmos w=3.5u l=4u
xcasnr vo1 ncascode cc vss sg13_hv_nmos w=3.5u l=4u

* PMOS cascode mirror load, wide swing so vo1 reaches VIN - 0.3 V
* three 32 um2 instances a side for matching
xloadf1 topf mirror vin vin sg13_hv_pmos w=4u l=8u
xloadf2 topf mirror vin vin sg13_hv_pmos w=4u l=8u
xloadf3 topf mirror vin vin sg13_hv_pmos w=4u l=8u
xloadr1 topr mirror vin vin sg13_hv_pmos w=4u l=8u
xloadr2 topr mirror vin vin sg13_hv_pmos w=4u l=8u
xloadr3 topr mirror vin vin sg13_hv_pmos w=4u l=8u
xcaspf mirror pcascode topf vin sg13_hv_pmos w=3.5u l=4u    $ unit density of pcascode at 70 nA
xcaspr vo1 pcascode topr vin sg13_hv_pmos w=3.5u l=4u

* load replica, 1/5000 of the main pass on vo2
* Half of its current is added to the tail and to both fold sinks, so gm1 and
* the cascode branches grow with the load. The fold copies set stage1's offset
* at heavy load, so each side is two separate 32 um2 instances in an ABBA row.
* The diode runs at twice their current to keep repd fast against their gate load.
xrep repd vo2 vin vin sg13_hv_pmos w=1.4u l=4u    $ W/L 0.35 against 700u/0.4u, 2 uA at 10 mA
xrepd repd repd vss vss sg13_hv_nmos w=32u l=4u ng=4    $ W/L 8, the copies' L so the ratios hold over VDS
xrepf1 foldf repd vss vss sg13_hv_nmos w=8u l=4u    $ W/L 4 a side, 1 uA at 10 mA
xrepf2 foldf repd vss vss sg13_hv_nmos w=8u l=4u
xrepr1 cc repd vss vss sg13_hv_nmos w=8u l=4u
xrepr2 cc repd vss vss sg13_hv_nmos w=8u l=4u
xrept reptail repd vss vss sg13_hv_nmos w=16u l=4u ng=2    $ half the diode, matching is not needed here
xreptd reptail reptail vin vin sg13_hv_pmos w=8u l=2u
xreptm tail reptail vin vin sg13_hv_pmos w=8u l=2u

* start-up slew boost
* a 1:4 pair trips near 54 mV of error, when fb is far below vref; the excess
* over 10 nA is mirrored x16 into the output fold, which raises the slew of
* vout over Cc during start-up and idles at zero in regulation
xbtail btail pbias vin vin sg13_hv_pmos w=1u l=4u    $ 20 nA, half a unit
xbfb bsense fb btail btail sg13_hv_pmos w=1u l=2u
xbref vss vref btail btail sg13_hv_pmos w=4u l=2u    $ 4x the fb side sets the 54 mV threshold
xbsink bsense nbias vss vss sg13_hv_nmos w=0.5u l=4u    $ 10 nA, half the detector tail
xbdiode bsense bsense vss vss sg13_hv_nmos w=1u l=4u
xboost cc bsense vss vss sg13_hv_nmos w=16u l=4u    $ x16 of the diode

* start-up hold
* Until the bias is alive, hold sits low and both pass gates are pulled to
* vin, so vout cannot follow the VIN ramp. Once pbias conducts, hold rises
* and the loop brings vout up through the sub pass at its slew rate.
xholdup hold pbias vin vin sg13_hv_pmos w=0.5u l=4u    $ 10 nA copy once the bias is alive
xholdleak hold vss vss vss sg13_hv_nmos w=0.3u l=0.45u    $ off, pA leak, keeps hold low while the bias is dead
xholdcap hold vss cap_cmim w=5u l=5u    $ 37 fF against coupling from the VIN ramp
xholdvo1 vo1 hold vin vin sg13_hv_pmos w=2u l=0.4u    $ strong, outruns the coupling of Cc as VIN ramps

* main pass hold
* vo2 stays at vin until fb comes within about 45 mV of vref (near) or the
* sub pass carries about 200 uA (sat), and then stays let go until the bias
* dies, through the latch q and mainhold. Without it the feedforward OTA saw
* fb far below vref as VIN ramped, pulled vo2 down, and vout followed VIN
* through the main pass to 10 % of overshoot. sat lets a loaded start-up
* through, where fb stays low until the main pass conducts.
* The nodes of both latches, of hold, near and sat keep their charge while
* VIN is off, and at the next power-up hold may start as high as 0.5 V, which
* leaves the resets too weak to flip a latch that is still clear. So each
* latch is set by the VIN ramp itself through a capacitor to vin, and its
* set devices reach vss only through a switch on arm, which stays off until
* the bias is alive and has pulled near and sat down. arm is a copy of hold,
* so that the switches do not load hold and delay the start-up.
xarmup arm pbias vin vin sg13_hv_pmos w=0.5u l=4u    $ as xholdup
xarmleak arm vss vss vss sg13_hv_nmos w=0.3u l=0.45u
xarmcap arm vss cap_cmim w=5u l=5u
xneartail neartail pbias vin vin sg13_hv_pmos w=1u l=4u    $ 20 nA, half a unit
xnearfb nearfb fb neartail neartail sg13_hv_pmos w=1u l=2u
xnearref near vref neartail neartail sg13_hv_pmos w=4u l=2u    $ 4x the fb side, near rises about 45 mV below vref
xneardiode nearfb nearfb vss vss sg13_hv_nmos w=1u l=4u
xnearmirror near nearfb vss vss sg13_hv_nmos w=1u l=4u
xsata sat vo1 sat1 vin sg13_hv_pmos w=0.3u l=0.4u    $ 4 in series, sub pass / 1200
xsatb sat1 vo1 sat2 vin sg13_hv_pmos w=0.3u l=0.4u
xsatc sat2 vo1 sat3 vin sg13_hv_pmos w=0.3u l=0.4u
xsatd sat3 vo1 vin vin sg13_hv_pmos w=0.3u l=0.4u
xsatsink sat nbias vss vss sg13_hv_nmos w=8u l=4u    $ 4 I_B, trips near 200 uA of sub pass current at tt
xreset q hold vin vin sg13_hv_pmos w=1u l=0.4u    $ sets the hold while the bias is dead
xsetnear q near qset vss sg13_hv_nmos w=1u l=0.45u
xsetsat q sat qset vss sg13_hv_nmos w=1u l=0.45u
xsetgate qset arm vss vss sg13_hv_nmos w=0.5u l=0.45u    $ small, so that an arm kept near VT leaks little
xinvp mainhold q vin vin sg13_hv_pmos w=1u l=0.4u
xinvn mainhold q vss vss sg13_hv_nmos w=1u l=0.45u
xkeepp q mainhold vin vin sg13_hv_pmos w=0.3u l=4u    $ weak, so either set device wins
xkeepn q mainhold vss vss sg13_hv_nmos w=0.3u l=4u    $ weak, so the reset wins
xqcap q vin cap_cmim w=5u l=5u    $ 37 fF each, so that q rises with VIN and mainhold stays low
xmainholdcap mainhold vss cap_cmim w=5u l=5u
xholdvo2 vo2 mainhold vin vin sg13_hv_pmos w=4u l=0.4u    $ strong, outruns the coupling of Cm and the feedforward pull-down

* start phase
* start is high from power-up until fb first comes near vref, through a second
* latch set by near alone. Meanwhile the feedforward OTA's pull-down boost is
* off and a fixed 5 I_B pulls vo2 down instead, so that once sat lets the
* main pass go under a heavy load, vout rises at about 5 I_B over Cm, a slew
* that stage1 follows. With the boost on from the start, vo2 was pulled down
* hard, each jump of vout overcharged cc through Cc and cut stage1 off for
* about a microsecond, and the loop relaxed between the boost of the OTA and
* the pull-up boost of stage2: 38 % of overshoot at ss, -40 C, 3.0 V into
* 120 ohm (Design notes, Loaded start-up relaxation).
xstartreset start hold vin vin sg13_hv_pmos w=1u l=0.4u    $ sets start while the bias is dead
xstartset start near startclear vss sg13_hv_nmos w=4u l=0.45u    $ clears it at the first near; wide, with weak keepers, so that start flips soon after near rises
xstartgate startclear arm vss vss sg13_hv_nmos w=1u l=0.45u    $ small, so that an arm kept near VT leaks little
xstartinvp startb start vin vin sg13_hv_pmos w=1u l=0.4u
xstartinvn startb start vss vss sg13_hv_nmos w=1u l=0.45u
xstartkeepp start startb vin vin sg13_hv_pmos w=0.3u l=8u    $ weaker than the keeper of q: at 0.3/4 um, start lingered near its trip point and ngspice lost its time step in mismatch samples
xstartkeepn start startb vss vss sg13_hv_nmos w=0.3u l=8u
xstartcap start vin cap_cmim w=5u l=5u    $ as for q and mainhold
xstartbcap startb vss cap_cmim w=5u l=5u
xstartpull vo2 start startpd vss sg13_hv_nmos w=1u l=0.45u    $ switch, on in the start phase
xstartsink startpd nbias vss vss sg13_hv_nmos w=10u l=4u    $ 5 units of nbias, 200 nA at tt
* boostoff holds the OTA's pull-down boost off through the start phase and for
* a few microseconds after it. When start clears, the OTA's vref follower has
* not yet come back from the ramp, where its cross device took the current,
* and a boost let on at once pulled vo2 below the standby level with fb at
* vref (Design notes, Start-up overshoot at -40 C and 3.0 V).
xboostoffup boostoff startb vin vin sg13_hv_pmos w=1u l=0.4u    $ switch, holds boostoff at vin while start is high
xboostoffsink boostoff nbias vss vss sg13_hv_nmos w=1u l=4u    $ I_B/2 discharges the cap once start clears
xboostoffcap boostoff vss cap_cmim w=5u l=5u    $ 37 fF: boostoff falls in about 5 us at tt, 1.8 V, and 18 us at slow_cold, -40 C, 3.0 V

* release slew boost
* A 1:2 pair trips near 25 mV of error with fb above vref, at a low density
* so that the threshold stays near n UT ln 2 where the bias runs high. The fb side is
* mirrored back onto release, so release is pulled down hard below the trip
* point and only the excess reaches the diode above it. ldo_discharge mirrors
* that excess into its sink on vout, and it is mirrored x32 into the fold here,
* so the mirror lifts vo1 harder and vout can fall at (I_tail + I_boost)/Cc.
* A plain I_B sink in place of the mirror held the sink on for about 2 us
* after fb came back, because near the trip point only a few nA discharged
* release.
xrtail rtail pbias vin vin sg13_hv_pmos w=4u l=4u    $ 2 I_B
xrref release vref rtail rtail sg13_hv_pmos w=2u l=1u
xrfb rfb fb rtail rtail sg13_hv_pmos w=4u l=1u    $ 2x the vref side sets the 25 mV threshold
xrfbdiode rfb rfb vss vss sg13_hv_nmos w=2u l=4u    $ 8 um2 for a threshold spread of a few mV
xrfbmirror release rfb vss vss sg13_hv_nmos w=2u l=4u
xrdiode release release vss vss sg13_hv_nmos w=1u l=0.45u
xrboost foldf release vss vss sg13_hv_nmos w=32u l=0.45u ng=4    $ x32 of the diode
* The cascode output cannot lift vo1 past about VIN - 0.3 V, where the sub
* pass still passes about a microampere at fast_hot (vo1 rests at VIN - 0.33 V
* there at no load), so while release is up a direct pull-up takes vo1 past it.
xrpull rpull release vss vss sg13_hv_nmos w=4u l=0.45u    $ x4 of the diode
xrpulldiode rpull rpull vin vin sg13_hv_pmos w=1.25u l=0.5u    $ L 0.5 um keeps its gate and strip vias apart
xrpullup vo1 rpull vin vin sg13_hv_pmos w=10u l=0.5u ng=2    $ x8, 32 times the excess in all
.ends
