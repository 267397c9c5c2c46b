LDO settled output against load from 1 uA to 10 mA

vsupply supply 0 dc {vdd}
rsupply supply vin 0.5
vreference reference 0 {vref}
rreference reference vref 10k

.include ../spice/ldo.spice
xldo vin vout vref 0 ldo

* load, resistive so that the operating point is found at any current
rload vout 0 1.2meg
cload vout 0 100p

.control
* take each point from a power-up that runs on to 300 us, because
* leakage-fed nodes of the release detector still move vout by tenths of a
* millivolt some 50 us after a change of load
optran 0 0 0 50n 300u 10u

let loads = vector(7)
let loads[0] = 1u
let loads[1] = 10u
let loads[2] = 100u
let loads[3] = 1m
let loads[4] = 2m
let loads[5] = 5m
let loads[6] = 10m
let levels = vector(7)
let index = 0
while index < 7
  let ohms = 1.2 / loads[index]
  alter rload = $&ohms
  op
  let levels[index] = v(vout) * 1000
  let index = index + 1
end

* refuse a point out of regulation
let lowest = vecmin(levels)
let highest = vecmax(levels)
if lowest < 1176 or highest > 1224
  echo "load_curve: vout from $&lowest to $&highest mV over the load, no figure"
  quit 1
end

let out1u = levels[0]
let out10u = levels[1]
let out100u = levels[2]
let out1m = levels[3]
let out2m = levels[4]
let out5m = levels[5]
let out10m = levels[6]
echo "vout_1ua_mv = $&out1u"
echo "vout_10ua_mv = $&out10u"
echo "vout_100ua_mv = $&out100u"
echo "vout_1ma_mv = $&out1m"
echo "vout_2ma_mv = $&out2m"
echo "vout_5ma_mv = $&out5m"
echo "vout_10ma_mv = $&out10m"
.endc
.end
