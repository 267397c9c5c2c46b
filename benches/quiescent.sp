LDO quiescent and ground current
.param cload=100p

* VIN ramps from 0 V, every node starts at 0 V
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.5
vreference reference 0 {vref}
rreference reference vref 10k

* the regulator's leaves, with an ammeter in the main pass's source
xbias vin 0 nbias pbias ncascode pcascode ldo_bias
xcore vin 0 vref fb vout vo2 nbias pbias ncascode pcascode ldo_core
vmain vin mainin 0
xmain mainin vo2 vout ldo_pass_main
xdivider vout fb 0 ldo_divider

* load: none until 100 us, then 10 mA with a 1 us edge
iload vout 0 pwl(0 0 100u 0 101u 10m)
cload vout 0 {cload}

.control
save vout vsupply#branch vmain#branch
tran 5n 160u 0 20n uic

* check regulation and ripple in both windows
meas tran idle avg v(vout) from=70u to=100u
meas tran idleripple pp v(vout) from=70u to=100u
meas tran heavy avg v(vout) from=140u to=160u
meas tran heavyripple pp v(vout) from=140u to=160u
if abs(idle - 1.2) > 0.024 or idleripple > 5m or abs(heavy - 1.2) > 0.024 or heavyripple > 5m
  echo "quiescent: vout $&idle V idle, $&heavy V at 10 mA, ripple $&idleripple and $&heavyripple, no figure"
  quit 1
end

* mean supply current in each window
let isupply = -i(vsupply)
meas tran iidle avg isupply from=70u to=100u
meas tran iheavy avg isupply from=140u to=160u
meas tran imain avg i(vmain) from=70u to=100u
let iq = iidle * 1e6
let mainidle = imain * 1e6
let ignd = (iheavy - 10m) * 1e6
let rippleworst = max(idleripple, heavyripple) * 1000
echo "iq_ua = $&iq"
echo "ignd_ua = $&ignd"
echo "main_idle_ua = $&mainidle"
echo "ripple_mv = $&rippleworst"
.endc
.end
