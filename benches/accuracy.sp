LDO output error
.param iload=100u

* VIN ramps from 0 V, every node starts at 0 V
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.5
vreference reference 0 {vref}
rreference reference vref 10k

.include ../spice/ldo.spice
xldo vin vout vref 0 ldo

* load as a resistor, so that it cannot pull vout below 0 V while the pass
* gates are held at start-up
rload vout 0 {1.2 / iload}
cload vout 0 100p

.control
save vout
tran 10n 80u 0 50n uic
meas tran settled avg v(vout) from=60u to=80u
meas tran ripple pp v(vout) from=60u to=80u
if abs(settled - 1.2) > 0.024 or ripple > 5m
  echo "accuracy: vout $&settled V, ripple $&ripple, no figure"
  quit 1
end
let error = (settled - 1.2) / 1.2 * 100
echo "error_pct = $&error"
.endc
.end
