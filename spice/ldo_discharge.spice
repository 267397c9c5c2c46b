* LDO release discharge
.subckt ldo_discharge vin vss vo1 vout release nbias pbias

* sink driven by the release detector
* Mirrors the detector's excess x4, x8 and x32, about 40 uA at tt once fb
* is well above vref. It is off in regulation, because the detector trips
* near 25 mV of error at fb.
xrelease1 fast release vss vss sg13_hv_nmos w=4u l=0.45u    $ x4 of the detector diode
xfastdiode fast fast vin vin sg13_hv_pmos w=2u l=1u
xfastgain strong fast vin vin sg13_hv_pmos w=16u l=1u    $ x8
xstrongdiode strong strong vss vss sg13_hv_nmos w=2u l=0.45u
xstrongsink vout strong vss vss sg13_hv_nmos w=64u l=0.45u ng=8    $ x32

* bleed driven by the loop
* A replica of 1/10 of the sub pass is compared with I_B/4, so the bleed
* conducts once the sub pass carries less than about 0.1 uA at tt, below
* the divider current at every corner. It takes out the last 50 mV at vout
* that the detector leaves, and is kept weak because the sense node needs
* about 1 us to trip; a 12 uA sink here set off a relaxation oscillation at
* 1 uA. The same deficit holds vo1 down near the level where the sub pass
* turns off. Left to rise to vin, vo1 took 3 us at slow_cold to come back at
* the light-load slew rate, and vout fell 60 mV below 1.2 V meanwhile.
xsense sense vo1 vin vin sg13_hv_pmos w=12u l=0.4u ng=2    $ 1/10 of the sub pass at its L
xsenseref sense nbias vss vss sg13_hv_nmos w=0.5u l=4u    $ I_B/4, 10 nA at tt
xdeficit sense sense vin vin sg13_hv_pmos w=0.5u l=2u    $ small, so sense falls quickly
xgain bleed sense vin vin sg13_hv_pmos w=2.5u l=0.4u    $ x25 of the deficit diode
xbleeddiode bleed bleed vss vss sg13_hv_nmos w=1u l=0.45u
xbleedoff bleed nbias vss vss sg13_hv_nmos w=0.5u l=4u    $ I_B/4 holds the bleed off, without a slow diode tail
xbleedsink vout bleed vss vss sg13_hv_nmos w=8u l=0.45u    $ x8, about 2 uA with vo1 at vin at tt
xvo1clamp vo1 bleed vss vss sg13_hv_nmos w=0.5u l=0.45u    $ x0.5, above the light-load pull-up of stage1

* clamp on a fast rise of vout
* With no load capacitor, the last milliampere of a 1 us release rises vout
* by hundreds of mV within 50 ns, before the loop can turn the main pass off.
* Cs couples such a rise onto the gate of the clamp, which idles at about
* 20 nA on a low-density diode and sinks milliamperes once kicked. A slow rise
* (start-up, 100 pF) moves kick by only the current of Cs through 1.4 Mohm.
xkickref kref pbias vin vin sg13_hv_pmos w=0.5u l=4u    $ I_B/4
xkickdiode kref kref vss vss sg13_hv_nmos w=10u l=0.45u    $ low density, so the clamp idles near VT less 0.1 V
xkickres kref kick vss rhigh w=0.5u l=400u    $ 1.4 Mohm, holds kick for about 0.8 us
xkickcap kick vout cap_cmim w=20u l=20u    $ 0.6 pF
xclamp vout kick vss vss sg13_hv_nmos w=20u l=0.45u ng=2    $ 2x the diode, about 20 nA idle at tt
.ends
