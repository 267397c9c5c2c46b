LDO load regulation and threshold current

* VIN ramps from 0 V, every node starts at 0 V
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.5
vreference reference 0 {vref}
rreference reference vref 10k

* the four leaves, with an ammeter on the main pass
xbias vin 0 nbias pbias ncascode pcascode ldo_bias
xcore vin 0 vref fb vout vo2 nbias pbias ncascode pcascode ldo_core
xmain vin vo2 mainout ldo_pass_main
vmain mainout vout 0
xdivider vout fb 0 ldo_divider

* load, with an ammeter
* No load during start-up, then plateaus of 20 us at 1 uA, 10 uA, 100 uA,
* 1 mA, 2 mA, 5 mA and 10 mA.
vload vout loadin 0
iload loadin 0 pwl(0 0 40u 0 41u 1u 60u 1u 62u 10u 82u 10u 84u 100u 104u 100u 106u 1m 126u 1m 128u 2m 148u 2m 150u 5m 170u 5m 172u 10m 192u 10m)
cload vout 0 100p

.control
save vout vmain#branch vload#branch

tran 10n 192u 0 50n uic

* settled output at the end of each plateau
let plateau = vector(7)
let ripple = vector(7)
let ends = vector(7)
let ends[0] = 60u
let ends[1] = 82u
let ends[2] = 104u
let ends[3] = 126u
let ends[4] = 148u
let ends[5] = 170u
let ends[6] = 192u
let index = 0
while index < 7
  let stop = ends[index]
  let start = stop - 8u
  meas tran level avg v(vout) from=$&start to=$&stop
  meas tran wobble pp v(vout) from=$&start to=$&stop
  let plateau[index] = level
  let ripple[index] = wobble
  let index = index + 1
end
let vmin = vecmin(plateau)
let vmax = vecmax(plateau)
let worstripple = vecmax(ripple)
if vmin < 1.176 or vmax > 1.224 or worstripple > 5m
  echo "dcreg: vout from $&vmin to $&vmax V over the load, ripple up to $&worstripple V, no figure"
  quit 1
end

* regulation over 1 uA to 10 mA
let loadreg = (vmax - vmin) * 1000
let error = vecmax(abs(plateau - 1.2)) / 1.2 * 100

* threshold: above it the second stage holds the sub pass at I_ON and the
* main pass takes the rest, so the sub pass share of the 2 mA plateau is I_ON
let subpass = i(vload) - i(vmain)
meas tran ion avg subpass from=140u to=148u
let threshold = ion * 1e6

echo "loadreg_mv = $&loadreg"
echo "error_pct = $&error"
echo "ion_ua = $&threshold"
.endc
.end
