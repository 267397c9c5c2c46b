LDO supply rejection from 10 Hz to 10 MHz at 10 mA
.param cload=100p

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

* take the operating point from a power-up, as the psr bench does
optran 0 0 0 50n 60u 10u

* run on from the operating point, to refuse one that is off or rings
tran 20n 20u
meas tran settled avg v(vout) from=5u to=20u
meas tran ripple pp v(vout) from=5u to=20u
if abs(settled - 1.2) > 0.024
  echo "psr_sweep: vout $&settled V is not in regulation, no figure"
  quit 1
end
if ripple > 5m
  echo "psr_sweep: vout rings by $&ripple V at the operating point, no figure"
  quit 1
end

* the sweep runs past 10 MHz so that the last point can be read
ac dec 20 10 12meg
let rejection = db(v(vin) / v(vout))
meas ac psr10 find rejection at=10
meas ac psr1k find rejection at=1k
meas ac psr10k find rejection at=10k
meas ac psr100k find rejection at=100k
meas ac psr1meg find rejection at=1meg
meas ac psr10meg find rejection at=10meg
meas ac lowest min rejection from=10 to=10meg
echo "psr_10hz_db = $&psr10"
echo "psr_1khz_db = $&psr1k"
echo "psr_10khz_db = $&psr10k"
echo "psr_100khz_db = $&psr100k"
echo "psr_1mhz_db = $&psr1meg"
echo "psr_10mhz_db = $&psr10meg"
echo "psr_min_db = $&lowest"

* write the rejection for the record
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata psr_sweep.dat rejection
.endc
.end
