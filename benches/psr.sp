LDO supply rejection at 10 kHz and 10 mA
.param cload=0

* supply with the ripple, and the reference
vsupply supply 0 dc {vdd} ac 1
rsupply supply vin 0.5
vreference reference 0 {vref}
rreference reference vref 10k

.include ../spice/ldo.spice
xldo vin vout vref 0 ldo

* 10 mA at 1.2 V
rload vout 0 120
cload vout 0 {cload}

.control
save vin vout
* take the operating point from a power-up: sources ramp over 10 us and the
* circuit runs for 60 us, so the self-biased core starts as it does on silicon;
* the startup rows hold vout within 2 % by 50 us at every corner. The AC
* analysis takes its operating point this way again, which is most of the
* bench's time, so the check of the operating point rides on the run on.
optran 0 0 0 50n 60u 10u

* run on from the operating point, to refuse one that is off or rings
tran 20n 20u
meas tran settled avg v(vout) from=5u to=20u
meas tran ripple pp v(vout) from=5u to=20u
if abs(settled - 1.2) > 0.024
  echo "psr: vout $&settled V is not in regulation, no figure"
  quit 1
end
if ripple > 5m
  echo "psr: vout rings by $&ripple V at the operating point, no figure"
  quit 1
end

ac dec 20 100 1meg
let rejection = db(v(vin) / v(vout))
meas ac psr find rejection at=10k
echo "psr_db = $&psr"

* write the rejection for the datasheet
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata psr.dat rejection
.endc
.end
