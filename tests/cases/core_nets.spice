* ldo_core nets for the model's block map
.subckt ldo_core vin vss vref fb vout vo2 nbias pbias ncascode pcascode
X1 xstage1_foldf fb xstage1_tail xstage1_tail sg13_hv_pmos w=4u l=1.2u
X2 cc nbias vss vss sg13_hv_nmos w=8u l=16u
X3 xffota_up xffota_up vin vin sg13_hv_pmos w=10u l=4u
X4 vout vo1 vin vin sg13_hv_pmos w=10u l=0.4u
X9 vref vss vss rhigh w=0.5u l=10u
Cw1 vout vss 1f
.ends
