LDO start-up after VIN has been off
.param cload=0 rload=1.2meg toff=20u
.csparam toff={toff}
.csparam tstop={300u + toff}

* VIN ramps up, settles at 1 uA, falls to 0 V for toff and ramps up again
* Every node starts at 0 V, and whatever charge the first power-up leaves on
* the internal nodes is still there when VIN returns.
vsupply supply 0 pwl(0 0 10u {vdd} 160u {vdd} 170u 0 {170u + toff} 0 {180u + toff} {vdd})
rsupply supply vin 0.5
vreference reference 0 {vref}
rreference reference vref 10k

.include ../spice/ldo.spice
xldo vin vout vref 0 ldo

rload vout 0 {rload}
cload vout 0 {cload}

.control
save vout
tran 5n $&tstop 0 20n uic

* check the first power-up before VIN falls
meas tran first avg v(vout) from=140u to=160u
if abs(first - 1.2) > 0.024
  echo "restart: vout $&first V before VIN falls, no figure"
  quit 1
end

* settled value at the end of the second power-up
let rampstart = 170u + toff
let endstart = rampstart + 100u
let endstop = rampstart + 120u
let settlestart = rampstart + 50u
meas tran settled avg v(vout) from=$&endstart to=$&endstop
meas tran ripple pp v(vout) from=$&endstart to=$&endstop
if abs(settled - 1.2) > 0.024 or ripple > 5m
  echo "restart: vout $&settled V, ripple $&ripple at the end, no figure"
  quit 1
end

* judge the second power-up as the start-up row does
let deviation = abs(v(vout) - settled)
meas tran worst max deviation from=$&settlestart to=$&endstop
meas tran highest max v(vout) from=$&rampstart to=$&endstop
let settle = worst / settled * 100
let overshoot = (highest - settled) / settled * 100
echo "settle_pct = $&settle"
echo "overshoot_pct = $&overshoot"
.endc
.end
