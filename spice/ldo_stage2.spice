* LDO second stage
.subckt ldo_stage2 vin vss vo1 vo2 nbias pbias

* sense the sub pass current for the pull-down
xm15a down vo1 m15_1 vin sg13_hv_pmos w=0.3u l=0.4u ; 7 in series at the sub pass L, sub pass / 2800
xm15b m15_1 vo1 m15_2 vin sg13_hv_pmos w=0.3u l=0.4u
xm15c m15_2 vo1 m15_3 vin sg13_hv_pmos w=0.3u l=0.4u
xm15d m15_3 vo1 m15_4 vin sg13_hv_pmos w=0.3u l=0.4u
xm15e m15_4 vo1 m15_5 vin sg13_hv_pmos w=0.3u l=0.4u
xm15f m15_5 vo1 m15_6 vin sg13_hv_pmos w=0.3u l=0.4u
xm15g m15_6 vo1 vin vin sg13_hv_pmos w=0.3u l=0.4u

* mirror it 3:1 onto vo2
xm13a down down vss vss sg13_hv_nmos w=2u l=4u ; three units against one, 8 um2 each for matching
xm13b down down vss vss sg13_hv_nmos w=2u l=4u
xm13c down down vss vss sg13_hv_nmos w=2u l=4u
xm14 vo2 down vss vss sg13_hv_nmos w=2u l=4u ; pull-down, 60 nA at I_ON, long L for output resistance

* subtract a second sub pass replica from I_B2
xm9a up vo1 m9_1 vin sg13_hv_pmos w=0.3u l=0.4u ; 15 in series, sub pass / 4500, about 100 nA at I_ON
xm9b m9_1 vo1 m9_2 vin sg13_hv_pmos w=0.3u l=0.4u
xm9c m9_2 vo1 m9_3 vin sg13_hv_pmos w=0.3u l=0.4u
xm9d m9_3 vo1 m9_4 vin sg13_hv_pmos w=0.3u l=0.4u
xm9e m9_4 vo1 m9_5 vin sg13_hv_pmos w=0.3u l=0.4u
xm9f m9_5 vo1 m9_6 vin sg13_hv_pmos w=0.3u l=0.4u
xm9g m9_6 vo1 m9_7 vin sg13_hv_pmos w=0.3u l=0.4u
xm9h m9_7 vo1 m9_8 vin sg13_hv_pmos w=0.3u l=0.4u
xm9i m9_8 vo1 m9_9 vin sg13_hv_pmos w=0.3u l=0.4u
xm9j m9_9 vo1 m9_10 vin sg13_hv_pmos w=0.3u l=0.4u
xm9k m9_10 vo1 m9_11 vin sg13_hv_pmos w=0.3u l=0.4u
xm9l m9_11 vo1 m9_12 vin sg13_hv_pmos w=0.3u l=0.4u
xm9m m9_12 vo1 m9_13 vin sg13_hv_pmos w=0.3u l=0.4u
xm9n m9_13 vo1 m9_14 vin sg13_hv_pmos w=0.3u l=0.4u
xm9o m9_14 vo1 vin vin sg13_hv_pmos w=0.3u l=0.4u
xm10a up nbias vss vss sg13_hv_nmos w=2u l=4u ; four nbias units, I_B2 = 160 nA at tt
xm10b up nbias vss vss sg13_hv_nmos w=2u l=4u
xm10c up nbias vss vss sg13_hv_nmos w=2u l=4u
xm10d up nbias vss vss sg13_hv_nmos w=2u l=4u

* mirror the remainder 1:1 onto vo2
xm11 up up vin vin sg13_hv_pmos w=2u l=4u ; carries I_B2 - I9, unit size for matching
xm12 vo2 up vin vin sg13_hv_pmos w=2u l=4u ; pull-up, holds vo2 at VIN below I_ON

* local reference for both boost thresholds
* Keep the sinks' gate on a local diode with about 0.35 pF of gate on it.
* On nbias, or on a small node, the drain overlap couples the detector swing
* back into the gate and the sink follows the replica.
xmra ref pbias vin vin sg13_hv_pmos w=2u l=4u ; two pbias units feed the local reference
xmrb ref pbias vin vin sg13_hv_pmos w=2u l=4u
xmd ref ref vss vss sg13_hv_nmos w=1u l=8u ; reference diode, 80 nA at tt, 8 um2 for matching

* pull-down boost, proportional to the sub pass current above 1.7 I_ON
* A replica against a 640 nA sink idles at zero in steady state; on a load
* step vo1 falls to its floor and the excess, mirrored x3, pulls vo2 down.
xmba detect vo1 mb_1 vin sg13_hv_pmos w=0.3u l=0.4u ; 4 in series, sub pass / 1200
xmbb mb_1 vo1 mb_2 vin sg13_hv_pmos w=0.3u l=0.4u
xmbc mb_2 vo1 mb_3 vin sg13_hv_pmos w=0.3u l=0.4u
xmbd mb_3 vo1 vin vin sg13_hv_pmos w=0.3u l=0.4u
xms detect ref vss vss sg13_hv_nmos w=8u l=8u ng=8 ; eight diode fingers, 640 nA, trips near 1.7 I_ON
xmdd detect detect vss vss sg13_hv_nmos w=1u l=1u ; takes the excess
xmp vo2 detect vss vss sg13_hv_nmos w=3u l=1u ; x3, about 6 uA with vo1 at its floor at tt

* pull-up boost, proportional to the sub pass current below 0.2 I_ON
* On a load release vo1 rises to VIN while vo2 still holds the main pass on.
* The deficit of a replica against an 80 nA sink, mirrored x25, pulls vo2 up.
* In steady light load it carries the full 80 nA, but vo2 already sits at VIN
* and the mirror output carries nothing.
xmua rise vo1 mu_1 vin sg13_hv_pmos w=0.3u l=0.4u ; 4 in series, sub pass / 1200
xmub mu_1 vo1 mu_2 vin sg13_hv_pmos w=0.3u l=0.4u
xmuc mu_2 vo1 mu_3 vin sg13_hv_pmos w=0.3u l=0.4u
xmud mu_3 vo1 vin vin sg13_hv_pmos w=0.3u l=0.4u
xmus rise ref vss vss sg13_hv_nmos w=1u l=8u ; one diode copy, 80 nA, trips near 0.2 I_ON
xmrd rise rise vin vin sg13_hv_pmos w=0.5u l=1u ; supplies the deficit
xmpu vo2 rise vin vin sg13_hv_pmos w=12.5u l=1u ; x25, 2 uA at most at tt
.ends
