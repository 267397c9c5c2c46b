LDO start-up from a 10 us VIN ramp
.param cload=0 rload=1.2meg

* VIN ramps from 0 V, every node starts at 0 V
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.5
vreference reference 0 {vref}
rreference reference vref 10k

.include ../spice/ldo.spice
xldo vin vout vref 0 ldo

* load as a resistor, 1.2 Mohm for 1 uA or 120 ohm for 10 mA, so that it
* cannot pull vout below 0 V while the pass gates are held
rload vout 0 {rload}
cload vout 0 {cload}

.control
save vout
tran 5n 120u 0 20n uic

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
