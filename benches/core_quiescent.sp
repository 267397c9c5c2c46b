LDO core quiescent current

* VIN ramps from 0 V, every node starts at 0 V
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.5
vreference reference 0 {vref}
rreference reference vref 10k

* the leaves that ldo_core.toml does not hold
.include ../spice/ldo_bias.spice
.include ../spice/ldo_pass_main.spice
.include ../spice/ldo_divider.spice

* the four leaves, with ammeters in the core's supply and output
* The divider's current reaches vout through the sub pass inside the core,
* so it is measured at the core's vout pin and taken off its supply current.
xbias vin 0 nbias pbias ncascode pcascode ldo_bias
vcore vin corein 0
xcore corein 0 vref fb coreout vo2 nbias pbias ncascode pcascode ldo_core
vcoreout coreout vout 0
xmain vin vo2 vout ldo_pass_main
xdivider vout fb 0 ldo_divider
cload vout 0 100p

.control
save vout vcore#branch vcoreout#branch
tran 5n 100u 0 20n uic

* check regulation and ripple in the settled window
meas tran idle avg v(vout) from=70u to=100u
meas tran idleripple pp v(vout) from=70u to=100u
if abs(idle - 1.2) > 0.024 or idleripple > 5m
  echo "core_quiescent: vout $&idle V, ripple $&idleripple V, no figure"
  quit 1
end

* mean core supply current, less what the core delivers at vout
meas tran icore avg i(vcore) from=70u to=100u
meas tran iout avg i(vcoreout) from=70u to=100u
let iq = (icore - iout) * 1e6
let supply = icore * 1e6
let delivered = iout * 1e6
echo "core_iq_ua = $&iq"
echo "core_vin_ua = $&supply"
echo "core_out_ua = $&delivered"
.endc
.end
