* LDO feedback divider
.subckt ldo_divider vout fb vss
* rhigh at 0.5 um, 16 unit segments of 185 kohm, interleaved in layout
* 2.96 Mohm in all at typical, 0.41 uA from 1.2 V
xrt1 vout t1 vss rhigh w=0.5u l=57u
xrt2 t1 t2 vss rhigh w=0.5u l=57u
xrt3 t2 t3 vss rhigh w=0.5u l=57u
xrt4 t3 t4 vss rhigh w=0.5u l=57u
xrt5 t4 t5 vss rhigh w=0.5u l=57u
xrt6 t5 t6 vss rhigh w=0.5u l=57u
xrt7 t6 t7 vss rhigh w=0.5u l=57u
xrt8 t7 fb vss rhigh w=0.5u l=57u
xrb1 fb b1 vss rhigh w=0.5u l=57u
xrb2 b1 b2 vss rhigh w=0.5u l=57u
xrb3 b2 b3 vss rhigh w=0.5u l=57u
xrb4 b3 b4 vss rhigh w=0.5u l=57u
xrb5 b4 b5 vss rhigh w=0.5u l=57u
xrb6 b5 b6 vss rhigh w=0.5u l=57u
xrb7 b6 b7 vss rhigh w=0.5u l=57u
xrb8 b7 vss vss rhigh w=0.5u l=57u

* equal time constants on both halves
* the bottom cap is short by the amplifier inputs on fb, about 45 fF
xct vout fb cap_cmim w=10u l=10u    $ 150 fF
xcb fb vss cap_cmim w=6.1u l=6.1u    $ 56 fF

* wire loads
xwfb fb vss cparasitic c=10f
.ends
