* ldo_ffota testbench

* supply and reference through their source impedances
vsupply supply 0 {vdd}
rsupply supply vin 0.5
rsupplyidle supply vinidle 0.5
vreference reference 0 {vref}
rreference reference vref 10k

* regulator at 10 mA
xbias vin 0 nbias pbias ncascode pcascode ldo_bias
xcore vin 0 vref fb vout vo2 nbias pbias ncascode pcascode ldo_core
xmain vin vo2 vout ldo_pass_main
xdivider vout fb 0 ldo_divider
rload vout 0 120

* regulator at no load, for the light-load level of vo1
xbiasidle vinidle 0 nbiasidle pbiasidle ncascodeidle pcascodeidle ldo_bias
xcoreidle vinidle 0 vref fbidle voutidle vo2idle nbiasidle pbiasidle ncascodeidle pcascodeidle ldo_core
xmainidle vinidle vo2idle voutidle ldo_pass_main
xdivideridle voutidle fbidle 0 ldo_divider

* held copies
* Each source below takes a node voltage of the regulators once their
* operating point is known, so the copies sit exactly where the blocks in
* the regulator sit. The OTA copies have start at 0 V, the boost armed as
* after stage1's start phase.
vheldvin heldvin 0 dc 1.8
vheldref heldref 0 dc 0.6
vheldnbias heldnbias 0 dc 0.5
vheldpbias heldpbias 0 dc 1.3
vheldncascode heldncascode 0 dc 0.8
vheldpcascode heldpcascode 0 dc 1.0
vheldvout heldvout 0 dc 1.2
vheldvo2 heldvo2 0 dc 0.6
vheldidle heldidle 0 dc 1.3

* gmf and gm1, fb driven and both outputs held
vacfb acfb 0 dc 0.6 ac 1
vgmfout gmfout 0 dc 0.6
vgm1out gm1out 0 dc 0.9
xotafb heldvin 0 heldref acfb gm1out gmfout 0 heldnbias ldo_ffota
xstage1fb heldvin 0 heldref acfb gm1out fbcc fbccp heldvo2 fbrelease fbstart heldnbias heldpbias heldncascode heldpcascode ldo_stage1

* gm2 and C1, vo1 driven with everything that sits on it in ldo_core
vacvo1 acvo1 0 dc 0.9 ac 1
vgm2out gm2out 0 dc 0.6
vheldfb heldfb 0 dc 0.6
vvo1ota vo1ota 0 dc 0.6
xstage1vo1 heldvin 0 heldref heldfb acvo1 vo1cc vo1ccp heldvo2 vo1release vo1start heldnbias heldpbias heldncascode heldpcascode ldo_stage1
xstage2vo1 heldvin 0 acvo1 gm2out heldnbias heldpbias ldo_stage2
xotavo1 heldvin 0 heldref heldfb acvo1 vo1ota 0 heldnbias ldo_ffota
xsubvo1 heldvin acvo1 heldvout ldo_pass_sub
xwirevo1 acvo1 0 cparasitic c=20f

* large-signal copies, 100 mV off balance from 1 us
* vo1 falls to its floor on the load step, about 0.3 V at 1.5 and 1.8 V and
* 1.6 V at 3.0 V, which is past the sub replica's clamp at every corner. The
* pull-down is read with vo2 at VIN, where a step from light load starts, and
* the pull-up with vo2 at its 10 mA level, where a release starts.
.param vo1floor = {vdd > 2.5 ? 1.6 : 0.3}
vfbdown fbdown heldfb pwl(0 0 1u 0 1.01u -0.1)
vvo1down vo1down 0 dc {vo1floor}
vfbup fbup heldfb pwl(0 0 1u 0 1.01u 0.1)
vdownout downout 0 dc 0.6
vupout upout 0 dc 0.6
xotadown heldvin 0 heldref fbdown vo1down downout 0 heldnbias ldo_ffota
xotaup heldvin 0 heldref fbup acvo1 upout 0 heldnbias ldo_ffota

* idle copy, vo2 at VIN and vo1 at its no-load level
vidlein idlein 0 dc 1.8
xotaidle idlein 0 heldref heldref heldidle idlein 0 heldnbias ldo_ffota

.control
save vout voutidle vin vref fb vo2 nbias pbias ncascode pcascode xcore.vo1 xcoreidle.vo1

* take the operating point from a power-up, as the loop bench does
optran 0 0 0 50n 100u 10u
op
let settled = v(vout)
let settledidle = v(voutidle)
if abs(settled - 1.2) > 0.024 or abs(settledidle - 1.2) > 0.024
  echo "ffota: vout $&settled V at 10 mA and $&settledidle V at no load, not in regulation, no figure"
  quit 1
end

* hold the copies there
let value = v(vin)
alter vheldvin dc = $&value
alter vidlein dc = $&value
let value = v(vref)
alter vheldref dc = $&value
let value = v(nbias)
alter vheldnbias dc = $&value
let value = v(pbias)
alter vheldpbias dc = $&value
let value = v(ncascode)
alter vheldncascode dc = $&value
let value = v(pcascode)
alter vheldpcascode dc = $&value
let value = v(vout)
alter vheldvout dc = $&value
let value = v(fb)
alter vacfb dc = $&value
alter vheldfb dc = $&value
let value = v(xcore.vo1)
alter vgm1out dc = $&value
alter vacvo1 dc = $&value
let value = v(vo2)
alter vheldvo2 dc = $&value
alter vgmfout dc = $&value
alter vgm2out dc = $&value
alter vvo1ota dc = $&value
alter vupout dc = $&value
let value = v(vin)
alter vdownout dc = $&value
let value = v(xcoreidle.vo1)
alter vheldidle dc = $&value

* small signal
save i(vgmfout) i(vgm1out) i(vgm2out) i(vacvo1)
ac lin 3 10k 1meg
let gmfcurrent = i(vgmfout)
let gm1current = i(vgm1out)
let gm2current = i(vgm2out)
let vo1current = i(vacvo1)
let gmf = real(gmfcurrent[1])
let gmfphase = 180 / pi * cph(gmfcurrent)
let gm1 = abs(real(gm1current[0]))
let gm2 = abs(real(gm2current[0]))
let c1 = abs(imag(vo1current[1])) / (2 * pi * frequency[1])
let z1 = gm1 * gm2 / (c1 * gmf) / (2 * pi)
let gmfus = gmf * 1e6
let gmfdeg = gmfphase[2]
let z1khz = z1 / 1000
let gm1us = gm1 * 1e6
let gm2us = gm2 * 1e6
let c1ff = c1 * 1e15
set gmfv = "$&gmfus"
set gmfdegv = "$&gmfdeg"
set z1v = "$&z1khz"
set gm1v = "$&gm1us"
set gm2v = "$&gm2us"
set c1v = "$&c1ff"

* DC current at balance before the step, large-signal currents 0.5 us after
* it, and the idle current
save vout i(vdownout) i(vupout) i(vidlein)
tran 10n 20u
meas tran level avg v(vout) from=1u to=20u
meas tran ripple pp v(vout) from=1u to=20u
if abs(level - 1.2) > 0.024 or ripple > 5m
  echo "ffota: vout $&level V with $&ripple V of ripple while the copies were stepped, no figure"
  quit 1
end
meas tran balance avg i(vupout) from=0.5u to=0.9u
meas tran down find i(vdownout) at=1.5u
meas tran up find i(vupout) at=1.5u
meas tran idle avg i(vidlein) from=10u to=20u
let balancena = balance * 1e9
let pulldown = -down * 1e6
let pullup = up * 1e6
let idleua = -idle * 1e6

echo "ffota_gmf_us = $gmfv"
echo "ffota_gmf1meg_deg = $gmfdegv"
echo "ffota_z1_khz = $z1v"
echo "ffota_gm1_us = $gm1v"
echo "ffota_gm2_us = $gm2v"
echo "ffota_c1_ff = $c1v"
echo "ffota_balance_na = $&balancena"
echo "ffota_pulldown_ua = $&pulldown"
echo "ffota_pullup_ua = $&pullup"
echo "ffota_idle_ua = $&idleua"
.endc
.end
