* LDO feedforward OTA
.subckt ldo_ffota vin vss vref fb vo1 vo2 boostoff nbias

* limit reference, I_B/2
xlimitsink plimit nbias vss vss sg13_hv_nmos w=1u l=4u        $ half a unit of nbias
xlimitdiode plimit plimit vin vin sg13_hv_pmos w=2u l=4u      $ PMOS reference, 2 um wide so its copies scale by width

* cascode reference, two diodes at I_B/2
* nbias leaves the follower sinks in triode at slow_cold once the cascodes
* carry more than about 20 nA, so the cascodes take their gate from here.
xcascsource cascbias plimit vin vin sg13_hv_pmos w=2u l=4u
xcascupper cascbias cascbias cascmid vss sg13_hv_nmos w=1u l=4u
xcasclower cascmid cascmid vss vss sg13_hv_nmos w=1u l=4u

* sub pass replica, pull-down bias
xsublimit subtop plimit vin vin sg13_hv_pmos w=16u l=4u ng=4  $ 8 x I_B/2, twice the replica at I_ON
xsubrep1 sub1 vo1 subtop vin sg13_hv_pmos w=0.3u l=2u         $ 2 in series, sub pass / 4000, 80 nA at I_ON
xsubrep2 downbias vo1 sub1 vin sg13_hv_pmos w=0.3u l=2u
xdownidle downbias plimit vin vin sg13_hv_pmos w=2u l=16u     $ I_B/8 keeps the pull-down half awake at light load
xdownbias downbias downbias vss vss sg13_hv_nmos w=2u l=1u    $ unit, short so the bias follows vo1 within tens of ns

* main pass replica, pull-up bias
* The replica would carry about three times the limit at 10 mA, so the
* pull-up keeps its full bias at the start of a release until the main pass
* is down to about 3 mA.
xmainlimit maintop plimit vin vin sg13_hv_pmos w=10u l=4u ng=2 $ 5 x I_B/2, 0.1 uA at tt
xmainrep1 upbias vo2 maintop vin sg13_hv_pmos w=0.3u l=1u     $ main pass / 5800, held at the limit from about 3 mA
xupidle upbias plimit vin vin sg13_hv_pmos w=2u l=16u        $ I_B/8 keeps the fb follower awake at light load
* Build each unit of the follower's bias from two devices in series at
* L = 1 um. They keep the short-channel behaviour of the single devices that
* share their gates (xrisesink, xdownclose, xlimitfb), and their 8 to 10 um2
* halve the spread of the follower's current, two sinks less one load.
xupbias upbias upbias upbiasmid vss sg13_hv_nmos w=4.8u l=1u  $ unit, 4.8 um wide to match a 2/1 um device
xupbiaslow upbiasmid upbias vss vss sg13_hv_nmos w=4.8u l=1u

* vref follower, flipped, pull-down half
xfollowref followref vref foldref followref sg13_hv_pmos w=2.5u l=0.5u   $ W/L 5, half the cross device
xshuntref followref gateref limitref vin sg13_hv_pmos w=4u l=0.4u        $ feeds the follower and the cross device
xlimitref limitref download vin vin sg13_hv_pmos w=32u l=1u ng=8        $ caps the follower and the cross device at 16 x bias
xcascref gateref cascbias foldref vss sg13_hv_nmos w=4u l=0.5u
xsinkref1 foldref downbias vss vss sg13_hv_nmos w=2u l=1u                $ two units, 2 x bias
xsinkref2 foldref downbias vss vss sg13_hv_nmos w=2u l=1u
xcopyref download downbias vss vss sg13_hv_nmos w=2u l=1u
xdownload download download vin vin sg13_hv_pmos w=2u l=1u
xloadref gateref download vin vin sg13_hv_pmos w=2u l=1u                 $ 1 x bias, so the follower carries 1 x
xbypassref followref vss cap_cmim w=14u l=14u                            $ 0.3 pF holds followref while fb jumps

* fb follower, flipped, pull-up half
* xboot carries a fast fall of fb straight to followfb, so the cross device
* turns off without waiting for gatefb to slew up on a few tens of nA.
xfollowfb followfb fb foldfb followfb sg13_hv_pmos w=2u l=0.4u           $ W/L 5, an eighth of the cross device
xboot fb followfb cap_cmim w=6u l=6u                                      $ 54 fF, bootstrapped, so fb sees almost none of it
xshuntfb followfb gatefb limitfb vin sg13_hv_pmos w=4u l=0.4u
xlimitfb limitfb upload vin vin sg13_hv_pmos w=50u l=1u ng=10            $ caps the follower and both cross devices at 25 x bias
xcascfb gatefb cascbias foldfb vss sg13_hv_nmos w=4u l=0.5u
xsinkfb1 foldfb upbias sinkmid1 vss sg13_hv_nmos w=4.8u l=1u             $ two units, 2 x bias
xsinkfb1low sinkmid1 upbias vss vss sg13_hv_nmos w=4.8u l=1u
xsinkfb2 foldfb upbias sinkmid2 vss sg13_hv_nmos w=4.8u l=1u
xsinkfb2low sinkmid2 upbias vss vss sg13_hv_nmos w=4.8u l=1u
xcopyfb upload upbias copymid vss sg13_hv_nmos w=4.8u l=1u
xcopyfblow copymid upbias vss vss sg13_hv_nmos w=4.8u l=1u
xupload upload upload uploadmid vin sg13_hv_pmos w=4.2u l=1u           $ 4.2 um wide to match a 2/1 um device, for xlimitfb
xuploadlow uploadmid upload vin vin sg13_hv_pmos w=4.2u l=1u
xloadfb gatefb upload gatefbmid vin sg13_hv_pmos w=4.2u l=1u             $ 1 x bias, so the follower carries 1 x
xloadfblow gatefbmid upload vin vin sg13_hv_pmos w=4.2u l=1u

* pull-down boost
* The cross device idles against a sink of 2.5 times its current, so the
* diode carries nothing until fb is some 40 mV below vref. A second sink
* follows the main pass replica and closes the boost while the main pass
* carries load, because at heavy load the boost's gain and delay would set
* the feedforward path oscillating near 4 MHz.
xcrossdown down fb followref followref sg13_hv_pmos w=5u l=0.5u         $ W/L 10, twice the follower, 2.5 um2 on fb
xdownsink down downbias vss vss sg13_hv_nmos w=10u l=1u ng=2             $ 5 x bias, 2.5 times the cross device
xdownclose down upbias vss vss sg13_hv_nmos w=5u l=0.5u                  $ narrow, so the step on down barely kicks upbias
xdowndiode down down vss vss sg13_hv_nmos w=1u l=0.5u
xdownout vo2 down vss vss sg13_hv_nmos w=20u l=0.5u ng=4                 $ 20 x the excess
xdownoff down boostoff vss vss sg13_hv_nmos w=1u l=0.45u                  $ holds the boost off in stage1's start phase and shortly after

* pull-up transconductor
xcrossup upsense vref followfb followfb sg13_hv_pmos w=4u l=0.4u        $ W/L 10, 1.6 x the follower
xupsense upsense upsense vss vss sg13_hv_nmos w=4u l=1u                  $ 4 um2 against 20, which sets the standing current's spread
xupmirror up upsense vss vss sg13_hv_nmos w=20u l=1u ng=4                $ x5
xupdiode up up vin vin sg13_hv_pmos w=10u l=4u ng=2
xupfeed feed vo2 vin vin sg13_hv_pmos w=20u l=0.4u ng=4                   $ two main pass fingers wide, in short fingers to keep the row low; the pull-up stops at stage2's standby level
xupout vo2 up feed vin sg13_hv_pmos w=10u l=4u ng=2                       $ 1:1, 40 um2 against its twin

* DC twin of the pull-up
* The twin sees the gate of xupout through a 1.2 Mohm, 1 pF low-pass and
* returns the same current into vss, so the net current into vo2 has no DC
* part and the offsets of stage1 and of this OTA cost nothing. The pull-up's
* standing current follows the main pass replica, from nothing at light load
* to about 2 uA at 10 mA, and the twin must follow it within a few
* microseconds of a load step: until it does, the pull-up's excess holds vo2
* up against stage2's pull-down (Design notes, Slow hand-over to the main
* pass at ff, 85 C, 1.5 V).
xupfilter up upfilter vss rhigh w=0.5u l=375u                            $ 1.2 Mohm at tt, 1.2 us with xupcap, corner near 130 kHz
xupcap upfilter vin cap_cmim w=26u l=26u                                 $ 1 pF to vin, as the twin's source
xuptwin upreturn upfilter feed vin sg13_hv_pmos w=10u l=4u ng=2           $ matched to xupout
xupreturn upreturn upreturn vss vss sg13_hv_nmos w=10u l=8u ng=2         $ DC only, 80 um2 for matching
xupsink vo2 upreturn vss vss sg13_hv_nmos w=10u l=8u ng=2

* pull-up boost
* A second cross device idles against a sink of 3.1 times its current, so
* the diode carries nothing until fb is some 45 mV above vref (estimated as
* the 40 mV at 2.5 times plus n UT ln(3.1/2.5), about 7 mV at 27 C). At
* 2.5 times, as on the pull-down side, the mismatch of this comparison let
* the boost idle on in regulation in one of 30 samples at slow_cold, and its
* 0.33 uA into vo2 moved I_ON to 1081 uA (Design notes, Idle of the pull-up
* boost under mismatch).
xcrossrise rise vref followfb followfb sg13_hv_pmos w=4u l=0.4u         $ W/L 10, 1.6 x the follower
xrisesink rise upbias vss vss sg13_hv_nmos w=10u l=1u ng=2               $ 5 x bias, 3.1 times the cross device
xrisediode rise rise vss vss sg13_hv_nmos w=1u l=1u
xrisemirror lift rise vss vss sg13_hv_nmos w=2u l=1u                     $ x2
xliftdiode lift lift vin vin sg13_hv_pmos w=2u l=0.5u
* The boost idles off in regulation, so it draws from vin and keeps its
* full strength on a release. Its gain, 18 times the excess, is near the 20
* times of the pull-down boost, so that neither boost's kick outruns the
* other's; with twice the gain the two boosts could drive vo2 in turn, a
* rail-to-rail cycle of vout after a step from no load (Design notes, Limit
* cycle of the two boosts after a step from no load).
xliftout vo2 lift vin vin sg13_hv_pmos w=18u l=0.5u ng=4                 $ x9, 18 times the excess in all

.ends
