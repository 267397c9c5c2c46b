LDO load step 1 uA to 10 mA and back, 1 us edges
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
tran 2n 170u 0 20n uic

* check regulation and ripple before the step, at the end of the plateau and at the end
meas tran before avg v(vout) from=60u to=70u
meas tran ripple pp v(vout) from=60u to=70u
meas tran heavy avg v(vout) from=110u to=120u
meas tran heavyripple pp v(vout) from=110u to=120u
meas tran after avg v(vout) from=160u to=170u
meas tran afterripple pp v(vout) from=160u to=170u
let worstripple = max(max(ripple, heavyripple), afterripple)
if abs(before - 1.2) > 0.024 or abs(heavy - 1.2) > 0.024 or abs(after - 1.2) > 0.024 or worstripple > 5m
  echo "loadstep: vout $&before V at 1 uA, $&heavy V at 10 mA, $&after V after the release, ripple up to $&worstripple V, no figure"
  quit 1
end

* step: dip, rise above the 10 mA level, and settling from 10 us after the edge
meas tran lowest min v(vout) from=70u to=120u
meas tran stephigh max v(vout) from=70u to=120u
let deviation = abs(v(vout) - heavy)
meas tran worst max deviation from=80u to=120u

* release: rise, and settling to the 1 uA level from 10 us after the edge
meas tran highest max v(vout) from=120u to=170u
let recovery = abs(v(vout) - before)
meas tran releaseworst max recovery from=130u to=170u
let outside = (time gt 121u) * (recovery gt 0.012)
let lastout = vecmax(outside * time)

* vo2 slew on the step
let vo2slope = -deriv(v(xldo.vo2))
meas tran vo2slew max vo2slope from=70u to=75u

let undershoot = (before - lowest) * 1000
let overshoot = (stephigh - heavy) * 1000
let settle = worst / heavy * 100
let release = (highest - before) * 1000
let releasepct = releaseworst / before * 100
let releasesettle = (max(lastout, 121u) - 120u) * 1e6
let slew = vo2slew / 1e6
echo "undershoot_mv = $&undershoot"
echo "step_overshoot_mv = $&overshoot"
echo "settle_pct = $&settle"
echo "release_mv = $&release"
echo "release_settle_pct = $&releasepct"
echo "release_settle_us = $&releasesettle"
echo "vo2_slew_vus = $&slew"

* write the output over the step and release for the datasheet
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata loadstep.dat v(vout)
.endc
.end
