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

* start-up into the 2 mA load: largest deviation from the level at 80 to
* 90 us, from 50 us on, as startup_loaded_settling reads it at 10 mA. One
* slow_cold sample under mismatch oscillated near 2 MHz in bursts up to 75 us
* here, with no other row to see it (Design notes, Closing the design over
* corners and crossings).
meas tran level avg v(vout) from=80u to=90u
meas tran ripple pp v(vout) from=80u to=90u
let deviation = abs(v(vout) - level)
meas tran worst max deviation from=50u to=90u
let settling = 100 * worst / level

* Both figures are read only from a plateau in regulation at 80 to 90 us, as
* the startup bench reads its end; otherwise the bench says why and prints
* nothing, so that the rows report no value for the run. I_ON also needs a
* settling share (below).
let valid = 1
if abs(level - 1.2) > 0.024 or ripple > 5m
  echo "ion: vout $&level V, ripple $&ripple V on the 2 mA plateau, no figure"
  let valid = 0
else
  echo "settle_pct = $&settling"
end

* sub pass share of the load, once the main pass carries part of it
* Below a tenth of the load in the main pass the regulator may still be in
* its two-stage mode, and the sub pass share would not be I_ON.
* The share settles with a time constant near 11 us at slow_cold under
* mismatch (a 250 us run of one sample, before stage2's pull-down boost was
* removed: 641, 553, 517, 504, 500 and 498 uA in the 10 us windows from 60 us), so it is read in three 10 us windows
* from 60 to 90 us. When the last two differ by less than 0.5 % the last is
* taken. Otherwise the three must step the same way with each step at most
* 0.7 times the one before, as an exponential tail does, and the settled
* share is the Aitken limit w3 - (w3 - w2)^2 / ((w3 - w2) - (w2 - w1))
* (that sample: 492 uA against 498 uA at 150 us).
let subpass = i(vload) - i(vmain)
meas tran w1 avg subpass from=60u to=70u
meas tran w2 avg subpass from=70u to=80u
meas tran w3 avg subpass from=80u to=90u
meas tran main avg i(vmain) from=80u to=90u
meas tran load avg i(vload) from=80u to=90u
let ion = w3
let d1 = w2 - w1
let d2 = w3 - w2
if abs(d2) >= 0.005 * abs(w3)
  if d1 * d2 <= 0 or abs(d2) > 0.7 * abs(d1)
    echo "ion: the sub pass share went $&w1 A, $&w2 A, $&w3 A, not a settling tail, no figure"
    let valid = 0
  else
    let ion = w3 - d2 * d2 / (d2 - d1)
  end
end
if main < 0.1 * load
  echo "ion: the main pass carries $&main A of $&load A, no figure"
  let valid = 0
end
if valid > 0
  let threshold = ion * 1e6
  echo "ion_ua = $&threshold"
end
.endc
.end
