LDO loop gain by Tian's method at fb
.param iload=1u cload=0
* divider=1 adds a third analysis, the divider's transfer with its real load
.param divider=0
.csparam divider={divider}

* supply and reference through their source impedances
vsupply supply 0 {vdd}
rsupply supply vin 0.5
vreference reference 0 {vref}
rreference reference vref 10k

* the four leaves, with the probe between the divider and the core
xbias vin 0 nbias pbias ncascode pcascode ldo_bias
xcore vin 0 vref fbamp vout vo2 nbias pbias ncascode pcascode ldo_core
xmain vin vo2 vout ldo_pass_main
xdivider vout fbdiv 0 ldo_divider
vprobe fbamp fbdiv dc 0 ac 0
iprobe 0 fbdiv dc 0 ac 0

* a current into vout, for the divider's transfer with its real load on fb
iout 0 vout dc 0 ac 0

* load, resistive so that the operating point is found at any current
rload vout 0 {1.2/iload}
cload vout 0 {cload}

.control
save vout fbamp fbdiv vprobe#branch

* take the operating point from a power-up: sources ramp over 10 us and the
* circuit runs for 60 us, so the self-biased core starts as it does on silicon;
* the startup rows hold vout within 2 % by 50 us at every corner. Each
* analysis below takes its operating point this way again, which is most of
* the bench's time, so the check of the operating point rides on the run on.
* Steps of at most 20 ns carry KLU through the flip of the main-pass hold
* latch, where at 50 ns one mismatch sample at slow_cold and 1 uA broke down
* to NaN node voltages; they cost about a quarter more time.
optran 0 0 0 20n 60u 10u

* run on from the operating point, to refuse one that is off or rings
tran 20n 20u
meas tran settled avg v(vout) from=5u to=20u
meas tran ripple pp v(vout) from=5u to=20u
if abs(settled - 1.2) > 0.024
  echo "loop: vout $&settled V is not in regulation, no figure"
  quit 1
end
if ripple > 5m
  echo "loop: vout rings by $&ripple V at the operating point, no figure"
  quit 1
end

* inject a voltage, then a current
alter @vprobe[acmag] = 1
ac dec 40 10 100meg
let vamp = v(fbamp)
let vdiv = v(fbdiv)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 100meg
let iamp = -i(vprobe)
let idiv = 1 + i(vprobe)

* drive vout alone
if divider > 0
  alter @iprobe[acmag] = 0
  alter @iout[acmag] = 1
  ac dec 40 10 100meg
  let transfer = v(fbdiv) / v(vout)
  let ratio = mag(transfer)
  let ratiophase = 180 / pi * cph(transfer)
  meas ac divratio find ratio at=1meg
  meas ac divphase find ratiophase at=1meg
end

* combine the two injections
let tv = -ac1.vdiv / ac1.vamp
let ti = ac2.idiv / ac2.iamp
let loopgain = (tv * ti - 1) / (tv + ti + 2)
let gain = db(loopgain)
let phase = 180 / pi * cph(loopgain)
meas ac dcgain find gain at=10

* read the margin at every 0 dB crossing
* The continuous phase can gather whole turns below the crossover (a right
* half-plane pair, or a notch under 0 dB), so each crossing's phase is wrapped
* into (-180, 180] and its margin is its distance from -180 degrees. The
* smallest margin of all crossings is the loop's, and the last crossing is
* its crossover.
let points = length(gain)
let index = 1
let crossings = 0
let pm = 360
let crossover = 0
while index < points
  let below = gain[index - 1]
  let above = gain[index]
  if (below > 0 and above <= 0) or (below <= 0 and above > 0)
    let share = below / (below - above)
    let logf = log10(frequency[index - 1]) + share * (log10(frequency[index]) - log10(frequency[index - 1]))
    let turned = phase[index - 1] + share * (phase[index] - phase[index - 1])
    let wrapped = turned - 360 * ceil((turned - 180) / 360)
    let margin = 180 - abs(wrapped)
    if margin < pm
      let pm = margin
    end
    let crossover = 10 ^ logf
    let crossings = crossings + 1
  end
  let index = index + 1
end
if crossings = 0
  echo "loop: the loop gain never crosses 0 dB between 10 Hz and 100 MHz, no figure"
  quit 1
end
let fc = real(crossover) / 1000
let pm = real(pm)
echo "pm_deg = $&pm"
echo "crossover_khz = $&fc"
echo "crossings = $&crossings"
echo "dc_gain_db = $&dcgain"
if divider > 0
  echo "divider_ratio_1mhz = $&divratio"
  echo "divider_phase_1mhz_deg = $&divphase"
end

* write the loop gain for the datasheet
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata loop.dat gain phase
.endc
.end
