LDO settled output against VIN from 1.5 to 3.0 V
.param iload=100u

vsupply supply 0 dc {vdd}
rsupply supply vin 0.5
vreference reference 0 {vref}
rreference reference vref 10k

.include ../spice/ldo.spice
xldo vin vout vref 0 ldo

* load, resistive so that start-up into it needs no care
rload vout 0 {1.2/iload}
cload vout 0 100p

.control
* take each point from a power-up that runs on to 300 us, because
* leakage-fed nodes of the release detector still move vout by tenths of a
* millivolt some 50 us after a change of VIN. Steps of 100 ns stopped the
* power-up to 3.0 V at tt.
optran 0 0 0 50n 300u 10u

let supplies = vector(7)
let levels = vector(7)
let index = 0
while index < 7
  let supplies[index] = 1.5 + 0.25 * index
  let volts = supplies[index]
  alter vsupply dc = $&volts
  op
  let levels[index] = v(vout) * 1000
  let index = index + 1
end

* refuse a point out of regulation
let lowest = vecmin(levels)
let highest = vecmax(levels)
if lowest < 1176 or highest > 1224
  echo "line_curve: vout from $&lowest to $&highest mV over VIN, no figure"
  quit 1
end

let out150 = levels[0]
let out175 = levels[1]
let out200 = levels[2]
let out225 = levels[3]
let out250 = levels[4]
let out275 = levels[5]
let out300 = levels[6]
echo "vout_1v50_mv = $&out150"
echo "vout_1v75_mv = $&out175"
echo "vout_2v00_mv = $&out200"
echo "vout_2v25_mv = $&out225"
echo "vout_2v50_mv = $&out250"
echo "vout_2v75_mv = $&out275"
echo "vout_3v00_mv = $&out300"
.endc
.end
