LDO start-up from a 10 us VIN ramp at 1 uA
.param cload=0

* VIN ramps from 0 V, every node starts at 0 V
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.5
vreference reference 0 {vref}
rreference reference vref 10k

.include ../spice/ldo.spice
xldo vin vout vref 0 ldo

* 1 uA at 1.2 V, as a resistor so that the load cannot pull vout below 0 V
rload vout 0 1.2meg
cload vout 0 {cload}

.control
save vout
tran 5n 120u uic

* settled value at the end
meas tran settled avg v(vout) from=100u to=120u
meas tran ripple pp v(vout) from=100u to=120u
if abs(settled - 1.2) > 0.024 or ripple > 5m
  echo "startup: vout $&settled V, ripple $&ripple at the end, no figure"
  quit 1
end

let deviation = abs(v(vout) - settled)
meas tran worst max deviation from=50u to=120u
meas tran highest max v(vout) from=0 to=120u
let settle = worst / settled * 100
let overshoot = (highest - settled) / settled * 100
echo "settle_pct = $&settle"
echo "overshoot_pct = $&overshoot"
.endc
.end
