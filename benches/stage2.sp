* LDO second stage testbench
.param ibias = {vdd < 1.6 ? 21n : (vdd > 2.5 ? 72n : 40n)}
.param vo1_start = 1.0
.param vo1_floor = 0.35
.param vo2_hold = 1.0
.param vo2_start = 1.0
.param rhold = 1m

* feed VIN and the bias diodes
vsupply supply 0 {vdd}
rsupply supply vin 0.5
vstage vin vin_stage 0
ibn supply nbias {ibias}
xbn nbias nbias 0 0 sg13_hv_nmos w=2u l=4u
xbp pbias pbias vin vin sg13_hv_pmos w=2u l=4u
ibp pbias 0 {ibias}

* load vo1 and vo2 with the pass devices, and vo2 up to 1.5 pF
xsub sub_drain vo1 vin vin sg13_hv_pmos w=120u l=0.4u ng=12
vsub sub_drain 0 1.2
xmain main_drain vo2 vin vin sg13_hv_pmos w=700u l=0.4u ng=70
vmain main_drain 0 1.2
xcrest vo2 0 cap_cmim w=16u l=16u

* drive vo1 and hold vo2
vdrive vo1 0 dc {vo1_start} pwl(0 {vo1_start} 200n {vo1_start} 250n {vo1_floor})
vhold hold 0 {vo2_hold}
rhold hold vo2 {rhold}
.ic v(vo2)={vo2_start}

.include ../spice/ldo_stage2.spice
xdut vin_stage 0 vo1 vo2 nbias pbias ldo_stage2

.control

* read the supply
* Every reset drops the save list, so it is repeated before each analysis.
save v(supply) v(vo1) v(vo2) v(xdut.rise) i(vsub) i(vmain) i(vhold) i(vstage) @n.xdut.xmpu.nsg13_hv_pmos[ids]
op
let vin_level = v(supply)
set vin_v = $&vin_level

* find the vo2 level where the main pass carries 1 mA
save v(supply) v(vo1) v(vo2) v(xdut.rise) i(vsub) i(vmain) i(vhold) i(vstage) @n.xdut.xmpu.nsg13_hv_pmos[ids]
dc vhold 0 $vin_v 2m
meas dc vo2_start_v find v(vo2) when i(vmain)=1e-3
set vo2_v = $&vo2_start_v

* sweep vo1 with vo2 held there
alterparam vo2_hold = $vo2_v
reset
save v(supply) v(vo1) v(vo2) v(xdut.rise) i(vsub) i(vmain) i(vhold) i(vstage) @n.xdut.xmpu.nsg13_hv_pmos[ids]
dc vdrive 0 $vin_v 1m
let inet = i(vhold)
let isub = i(vsub)
meas dc vo1_on_v find v(vo1) when inet=0
meas dc ion find isub when inet=0
meas dc vo1_noload_v find v(vo1) when isub=0.4e-6

set vo1_on = $&vo1_on_v
set vo1_noload = $&vo1_noload_v
set ion_a = $&ion

* hold the threshold and read the idle pull-up boost and ground currents
alterparam vo1_start = $vo1_on
alterparam vo1_floor = $vo1_on
alterparam vo2_start = $vo2_v
reset
save v(supply) v(vo1) v(vo2) v(xdut.rise) i(vsub) i(vmain) i(vhold) i(vstage) @n.xdut.xmpu.nsg13_hv_pmos[ids]
tran 10n 5u
let iboostup = @n.xdut.xmpu.nsg13_hv_pmos[ids]
meas tran iboostup_avg avg iboostup from=3u to=5u
meas tran ignd_avg avg i(vstage) from=3u to=5u
meas tran inet_avg avg i(vhold) from=3u to=5u
let boost_na = abs(iboostup_avg)*1e9
let ignd_ua = ignd_avg*1e6
echo "stage2_boost_idle_na = $&boost_na"
echo "stage2_ignd_ua = $&ignd_ua"

* print the threshold only if the transient agrees with the sweep
* At slow_cold both sweeps start from ngspice's transient operating point.
let ion_ua = $ion_a*1e6
if abs(inet_avg) < 5e-9
  echo "stage2_ion_ua = $&ion_ua"
else
  echo "vo2 is not balanced at the swept threshold, so no threshold figure"
end

* find the standby level of vo2 with vo1 at its no-load level
alterparam vo1_start = $vo1_noload
alterparam vo1_floor = $vo1_noload
alterparam vo2_start = $vin_v
alterparam rhold = 1e15
reset
save v(supply) v(vo1) v(vo2) v(xdut.rise) i(vsub) i(vmain) i(vhold) i(vstage) @n.xdut.xmpu.nsg13_hv_pmos[ids]
tran 0.1u 80u
meas tran iq_avg avg i(vstage) from=70u to=80u
meas tran imain_avg avg i(vmain) from=70u to=80u
meas tran vo2_idle avg v(vo2) from=70u to=80u
meas tran vo2_early avg v(vo2) from=50u to=60u
let iq_ua = iq_avg*1e6
let main_na = imain_avg*1e9
let headroom = $vin_v - vo2_idle
let creep = abs(vo2_idle - vo2_early)
set vo2_rest = $&vo2_idle
if creep < 5m
  echo "stage2_iq_ua = $&iq_ua"
  echo "stage2_main_idle_na = $&main_na"
  echo "stage2_standby_vsg = $&headroom"
else
  echo "vo2 still moves by $&creep V at no load, so no quiescent figure"
end

* step vo1 from its no-load level to its floor and let vo2 go
* This is the light-to-heavy load step, so vo2 starts at its standby level,
* where it rests at light load.
alterparam vo1_start = $vo1_noload
alterparam vo1_floor = 0.35
alterparam vo2_start = $vo2_rest
reset
save v(supply) v(vo1) v(vo2) v(xdut.rise) i(vsub) i(vmain) i(vhold) i(vstage) @n.xdut.xmpu.nsg13_hv_pmos[ids]
tran 0.2n 600n
meas tran vo2_before find v(vo2) at=195n
let drift = abs(vo2_before - $vo2_rest)

* vo1 reaches its floor at 250 ns; read the fall of vo2 50 ns later and its steepest slope
meas tran vo2_50n find v(vo2) at=300n
let fall = -deriv(v(vo2))
meas tran steepest max fall from=250n to=550n
let fall50 = (vo2_before - vo2_50n) * 1000
let slew = steepest / 1e6
if drift < 0.02
  echo "stage2_slew_vus = $&slew"
  echo "stage2_fall_50ns_mv = $&fall50"
else
  echo "vo2 drifted $&drift V from its standby level before the step, so no slew figure"
end
.endc
.end
