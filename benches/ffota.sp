* ldo_ffota testbench

* bias current and vo1 levels of the corner
.param ib = {vdd < 1.6 ? 21n : (vdd > 2.5 ? 72n : 40n)}
.param vo1light = {vdd < 1.6 ? 0.9 : (vdd > 2.5 ? 2.73 : 1.35)}
.param vo1heavy = {vdd < 1.6 ? 0.45 : (vdd > 2.5 ? 2.2 : 0.9)}
.param heavy = 0
.param drop = 0.8

* supply, inputs and held outputs
vsup sup 0 dc {vdd} pwl(0 0 5u {vdd})
rsup sup vin 0.5
vrefsrc refsrc 0 {vref}
rref refsrc vref 10k
vfbbase fbbase 0 {vref}
vdiff fb fbbase dc 0 ac 1
vvo1 vo1 0 dc {heavy ? vo1heavy : vo1light}
vvo2 vo2 0 dc {vdd - drop} pwl(0 0 5u {vdd - drop})

* nbias from a unit diode
inb 0 nbias {ib}
xdiode nbias nbias 0 0 sg13_hv_nmos w=2u l=4u

.include ../spice/ldo_ffota.spice
xdut vin 0 vref fb vo1 vo2 nbias ldo_ffota

.control
save i(vsup) i(vvo2) i(vdiff)

* idle supply current from a ramp-up at each vo1 level
tran 0.1u 80u uic
meas tran ilight avg i(vsup) from=60u to=80u
let idlelightv = -ilight*1e6
set idlelight = "$&idlelightv"
alterparam heavy = 1
reset
tran 0.1u 80u uic
meas tran iheavy avg i(vsup) from=60u to=80u
let idleheavyv = -iheavy*1e6
set idleheavy = "$&idleheavyv"

* output current into vo2 against fb
* Sweep outward from balance, because the operating point at a 200 mV error does not always converge.
dc vdiff 0 0.2 0.01
let iout = i(vvo2)
meas dc ioffset find iout at=0
meas dc iup100 find iout at=0.1
meas dc iup200 find iout at=0.2
let iupv = iup200*1e6
set iup = "$&iupv"
let iup100v = iup100*1e6
set iup100 = "$&iup100v"
let offsetv = ioffset*1e9
set offset = "$&offsetv"
dc vdiff 0 -0.2 -0.01
let iout = i(vvo2)
meas dc idn100 find iout at=-0.1
meas dc idn200 find iout at=-0.2
let idnv = -idn200*1e6
set idn = "$&idnv"
let idn100v = -idn100*1e6
set idn100 = "$&idn100v"

* small-signal gmf
ac lin 1 10 10
let gmfv = real(i(vvo2))*1e6
set gmf = "$&gmfv"

* gmf phase and input capacitance at the heavy-load crossover
ac lin 1 400k 400k
let phasev = 180/pi*cph(i(vvo2))
set phase = "$&phasev"
let cfbv = imag(-i(vdiff))/(2*pi*4e5)*1e15
set cfb = "$&cfbv"

* output capacitance on vo2
alter vdiff acmag = 0
alter vvo2 acmag = 1
ac lin 1 400k 400k
let cvo2v = imag(-i(vvo2))/(2*pi*4e5)*1e15
set cvo2 = "$&cvo2v"

* vo2 at vin, main pass off
alterparam drop = 0
reset
op
let vo2highv = i(vvo2)*1e9
set vo2high = "$&vo2highv"

* report the larger idle current of the two vo1 levels
let idle = $idlelight
if $idleheavy > $idlelight
  let idle = $idleheavy
end

echo "ffota_idle_light_ua = $idlelight"
echo "ffota_idle_heavy_ua = $idleheavy"
echo "ffota_idle_ua = $&idle"
echo "ffota_gmf_us = $gmf"
echo "ffota_gmf400k_deg = $phase"
echo "ffota_iup_ua = $iup"
echo "ffota_iup100_ua = $iup100"
echo "ffota_idn_ua = $idn"
echo "ffota_idn100_ua = $idn100"
echo "ffota_offset_na = $offset"
echo "ffota_vo2high_na = $vo2high"
echo "ffota_cfb_ff = $cfb"
echo "ffota_cvo2_ff = $cvo2"
.endc
.end
