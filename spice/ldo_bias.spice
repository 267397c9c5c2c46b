* LDO bias generator
.subckt ldo_bias vin vss nbias pbias ncascode pcascode

* Build the beta multiplier
xm1 nbias nbias vss vss sg13_hv_nmos w=2u l=4u $ unit diode at I_B, nbias reference
xm2a pbias nbias nsource vss sg13_hv_nmos w=2u l=4u $ unit, one of K = 8 in weak inversion
xm2b pbias nbias nsource vss sg13_hv_nmos w=2u l=4u $ unit, one of K = 8 in weak inversion
xm2c pbias nbias nsource vss sg13_hv_nmos w=2u l=4u $ unit, one of K = 8 in weak inversion
xm2d pbias nbias nsource vss sg13_hv_nmos w=2u l=4u $ unit, one of K = 8 in weak inversion
xm2e pbias nbias nsource vss sg13_hv_nmos w=2u l=4u $ unit, one of K = 8 in weak inversion
xm2f pbias nbias nsource vss sg13_hv_nmos w=2u l=4u $ unit, one of K = 8 in weak inversion
xm2g pbias nbias nsource vss sg13_hv_nmos w=2u l=4u $ unit, one of K = 8 in weak inversion
xm2h pbias nbias nsource vss sg13_hv_nmos w=2u l=4u $ unit, one of K = 8 in weak inversion
xr1 nsource vss vss rhigh w=0.5u l=475u $ 1.5 MOhm sets I_B = 40 nA at tt
xm3 nbias pbias vin vin sg13_hv_pmos w=2u l=4u $ unit, returns I_B to xm1
xm4 pbias pbias vin vin sg13_hv_pmos w=2u l=4u $ unit diode at I_B, pbias reference

* Bias the NMOS cascodes
* xm6 replicates a unit-density cascode whose source sits at I_B/2 times xr2,
* so every such cascode holds its sink at that VDS. The drop is PTAT.
xm5a ncascode pbias pstack vin sg13_hv_pmos w=2u l=4u $ two units in series give I_B/2
xm5b pstack pbias vin vin sg13_hv_pmos w=2u l=4u $ two units in series give I_B/2
xm6 ncascode ncascode nreplica vss sg13_hv_nmos w=1u l=4u $ I_B/2 at unit density
xr2 nreplica vss vss rhigh w=0.5u l=3680u $ 12 MOhm, sink VDS 0.25 V at tt

* Bias the PMOS cascodes
xr3 vin preplica vss rhigh w=0.5u l=3780u $ 12 MOhm, source VSD 0.25 V at tt
xm7 pcascode pcascode preplica vin sg13_hv_pmos w=1u l=4u $ I_B/2 at unit density, n-well at vin
xm8a pcascode nbias nstack vss sg13_hv_nmos w=2u l=4u $ two units in series give I_B/2
xm8b nstack nbias vss vss sg13_hv_nmos w=2u l=4u $ two units in series give I_B/2

* Start the core
* xc1 holds startgate near vss through the VIN ramp, so xm9 injects into nbias
* until xm10 lifts startgate to vin. xm11 only leaks and keeps startgate low
* while the core is dead.
xm9 nbias startgate vin vin sg13_hv_pmos w=1u l=1u $ short, strong injection while startgate is low
xm10 startgate pbias vin vin sg13_hv_pmos w=1u l=4u $ about I_B/2, charges xc1 in a few us
xm11 startgate vss vss vss sg13_hv_nmos w=0.3u l=0.45u $ off, pA leak, minimum size
xc1 startgate vss cap_cmim w=5u l=5u $ 37 fF, well above the coupling from vin

* Add route loads
xw1 nbias vss cparasitic c=30f $ about 300 um of route
xw2 pbias vss cparasitic c=30f $ about 300 um of route
xw3 ncascode vss cparasitic c=30f $ about 300 um of route
xw4 pcascode vss cparasitic c=30f $ about 300 um of route
.ends
