LDO threshold current on a 2 mA load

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

* load of 2 mA at 1.2 V, with an ammeter
* A resistor, so that vout cannot go below 0 V while the pass gates are held.
vload vout loadin 0
rload loadin 0 600
cload vout 0 100p

.control
save vout vmain#branch vload#branch
tran 20n 90u 0 100n uic

* check regulation and ripple on the plateau
meas tran level avg v(vout) from=80u to=90u
meas tran ripple pp v(vout) from=80u to=90u
if abs(level - 1.2) > 0.024 or ripple > 5m
  echo "ion: vout $&level V, ripple $&ripple V on the 2 mA plateau, no figure"
  quit 1
end

* sub pass share of the load, once the main pass carries part of it
* Below a tenth of the load in the main pass the regulator may still be in
* its two-stage mode, and the sub pass share would not be I_ON.
* The share settles with a time constant near 14 us at slow_cold: read at
* 50 to 60 us it was still 528 uA and falling by 70 uA every 5 us. It is read
* from 82.5 to 90 us and refused unless it moved by less than 3 % since the
* 7.5 us before.
let subpass = i(vload) - i(vmain)
meas tran ion avg subpass from=82.5u to=90u
meas tran earlier avg subpass from=75u to=82.5u
meas tran main avg i(vmain) from=80u to=90u
meas tran load avg i(vload) from=80u to=90u
if abs(ion - earlier) > 0.03 * abs(ion)
  echo "ion: the sub pass share moved from $&earlier A to $&ion A, not settled, no figure"
  quit 1
end
if main < 0.1 * load
  echo "ion: the main pass carries $&main A of $&load A, no figure"
  quit 1
end
let threshold = ion * 1e6
echo "ion_ua = $&threshold"
.endc
.end
