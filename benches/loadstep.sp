LDO load step 1 uA to 10 mA and back, 1 us edges, 100 pF
.param cload=100p

* VIN ramps from 0 V, every node starts at 0 V
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.5
vreference reference 0 {vref}
rreference reference vref 10k

.include ../spice/ldo.spice
xldo vin vout vref 0 ldo

* load: 1 uA from 20 us, step at 70 us, release at 120 us
iload vout 0 pwl(0 0 20u 0 21u 1u 70u 1u 71u 10m 120u 10m 121u 1u)
cload vout 0 {cload}

.control
save vout xldo.vo2 xldo.xcore.vo1
tran 2n 170u uic

* check regulation and ripple before the step and at the end of the plateau
meas tran before avg v(vout) from=60u to=70u
meas tran ripple pp v(vout) from=60u to=70u
meas tran heavy avg v(vout) from=110u to=120u
meas tran heavyripple pp v(vout) from=110u to=120u
if abs(before - 1.2) > 0.024 or ripple > 5m or abs(heavy - 1.2) > 0.024 or heavyripple > 5m
  echo "loadstep: vout $&before V at 1 uA, $&heavy V at 10 mA, ripple $&ripple and $&heavyripple, no figure"
  quit 1
end

* step
meas tran lowest min v(vout) from=70u to=120u
let deviation = abs(v(vout) - heavy)
meas tran worst max deviation from=80u to=120u

* release
meas tran highest max v(vout) from=120u to=170u
let outside = (time gt 121u) * (abs(v(vout) - before) gt 0.012)
let lastout = vecmax(outside * time)

* vo2 slew on the step
let vo2slope = -deriv(v(xldo.vo2))
meas tran vo2slew max vo2slope from=70u to=75u

let undershoot = (before - lowest) * 1000
let settle = worst / heavy * 100
let release = (highest - before) * 1000
let releasesettle = (max(lastout, 121u) - 120u) * 1e6
let slew = vo2slew / 1e6
echo "undershoot_mv = $&undershoot"
echo "settle_pct = $&settle"
echo "release_mv = $&release"
echo "release_settle_us = $&releasesettle"
echo "vo2_slew_vus = $&slew"
.endc
.end
