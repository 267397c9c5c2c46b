Design notes
============

Each note records a failure met while the regulator was built, with its
cause and the fix. Figures are from ``signoff sim`` runs on the schematic at
the corner named, unless a note says otherwise.

Start-up overshoot through the pass devices
-------------------------------------------

With the bias dead, nothing drove vo1 and vo2, so both pass gates floated
near vss and vout followed the VIN ramp. The loop only took over once VIN
had passed 1.2 V, and vout overshot by 7.6 % at tt with no load capacitor.
The first stage now holds both pass gates at VIN until pbias conducts
(``hold`` in ldo_stage1), so vout starts at 0 V and rises at the slew rate
of the loop.

A later change brought the overshoot back at 17 %: as soon as the hold let
go, the feedforward OTA saw fb far below vref and pulled vo2 down, and the
main pass again let vout follow VIN. The main pass gate is now held about
15 us longer (``mainhold``, a 10 nA copy into 150 fF), until the sub pass
path has brought vout up. The hold devices were also made strong
(2 um/0.4 um), because at 1 um/1 um they lost against the coupling of Cc
and Cm while VIN was still below 1 V.

Load pulled vout below ground at start-up
-----------------------------------------

The start-up bench first used a 1 uA current sink. While the pass gates are
held, nothing sources that current, and vout went to -0.55 V. The bench now
loads vout with 1.2 Mohm, which is 1 uA at 1.2 V and cannot drive vout
below 0 V.

Offset of the first stage
-------------------------

The first cut of ldo_stage1 had 160 nA fold sinks made of four 8 um2 NMOS
units. The hv NMOS has 7 mV um of VT mismatch, about 1.5 times the PMOS, and
the sinks carried three times the pair current, so they set the offset.
Thirty mismatch samples at tt gave a sigma of about 0.75 % at vout, and
three samples fell outside 2 %. The sinks are now three 32 um2 units at
120 nA a side and the PMOS loads three 32 um2 units a side, so each branch
carries 70 nA. The same thirty samples then gave a sigma of 0.50 %.

Limit cycle from positive feedback in the feedforward OTA
---------------------------------------------------------

The first ldo_ffota mirrored half of each cross current back into its
follower's sink to make the output grow faster than exponentially. In the
regulator, the 1 uA to 10 mA step set off a rail-to-rail oscillation near
1 MHz that lasted the whole 10 mA plateau, with vout swinging from -4 V to
1.7 V under the current-sink load. The OTA's internal nodes run at a few
nA, so its gain grows with amplitude faster than it can respond. The
positive feedback was removed. The OTA still grows exponentially with the
error, but no longer latches.

Comparator boosts in the second stage
-------------------------------------

The first ldo_stage2 pull-down boost was a comparator driving an inverter
and a 1 um/1 um NMOS. On the load step it slammed vo2 to 0 V, the main pass
delivered several times the load, and vout overshot to 1.78 V for about
1 us. A matching comparator for the pull-up turned the two boosts into a
relaxation oscillator at heavy load. Both boosts are now proportional: a
replica current is compared with a fixed sink, and only the excess (pull-
down) or the deficit (pull-up) is mirrored onto vo2. They idle at zero in
steady heavy load.

Load release reached VIN
------------------------

With the stage2 pull-up at I_B2 and a feedforward OTA that reached only a
fraction of a microampere at 100 mV of error, the main pass stayed on after
a 10 mA release, and vout rose to VIN (600 mV of overshoot at tt). A
residual excess of 60 uA is enough to charge 100 pF at 0.6 V/us. The fix
has two parts: the stage2 pull-up boost, which acts as soon as vo1 rises
above its heavy-load level, and a 1 pF capacitor Cm from vo2 to vout, which
closes a local loop round the main pass. Without Cm the pull-up boost made
the heavy-load loop ring into a limit cycle. With both, the release
overshoot at tt is 310 mV.

Operating points at heavy load
------------------------------

A plain DC operating point at 1 mA and above either failed or landed in an
unsettled state (vout 1.15 V), and at 10 mA with a current sink it found a
dead state with vout at -8 V. The AC benches (loop and psr) now take their
operating point from a power-up with ``optran 0 0 0 50n 100u 10u``: the
sources ramp over 10 us and the circuit runs for 100 us from 0 V, which is
how the self-biased core starts on silicon. They check that vout is in
regulation, and run 20 us on from the operating point to check that it does
not ring, before they print a figure, because an AC analysis alone cannot
see an oscillation. signoff notes these runs as
operating points found by the transient fallback, which is intended here.

The transient benches first used the same power-up, but in two of thirty
mismatch samples of the accuracy bench the ramped operating point ran into
NaN and stopped with "timestep too small". Those benches now ramp VIN from
0 V in 10 us themselves, with every node at 0 V (``uic``), and take their
figures after the regulator has settled. All thirty samples then run.

DC current sources are zero after a ramped transient operating point
--------------------------------------------------------------------

In ngspice 45, once ``optran`` ramps the supplies, an independent current
source with a plain DC value stays at 0 A through the transient that
follows, while PWL sources keep their values. The accuracy bench first ran
without its 100 uA load for this reason. Every load in the benches is now a
PWL source or a resistor, and the test circuits follow the same rule.

DC sweep of the load at slow_cold
---------------------------------

The first dcreg bench swept the load current with ``dc``. At slow_cold
almost every point needed gmin stepping and then a transient operating
point, the run took more than ten minutes, and it reported 5.9 mV of load
regulation against 0.3 mV from settled transient plateaus. The bench now
steps the load through plateaus in one transient and reads each settled
value. The threshold current is read as the sub pass current on the 2 mA
plateau, because the second stage holds the sub pass there once the main
pass conducts. A slow ramp does not serve: vo2 moves with the few tens of nA
of stage2 imbalance, so the threshold read on a 200 us ramp was 160 uA high.

Divider capacitors
------------------

With 150 fF on the top half and 90 fF on the bottom half, the divider's
transfer at 1 MHz had 30 degrees of lead, because the amplifier inputs
load fb with only about 40 fF. The bottom capacitor is now 56 fF, and the
transfer is flat to within about 1 degree at 1 MHz with 40 fF on fb.

Closing the design over corners and crossings
---------------------------------------------

The notes below come from the work that made the feedforward path act, added
the release sink and drew the control core. Figures are from ``signoff sim``
runs on the schematic, or on a copy of the netlists with the one change
named, at the corner named.

**Relaxation oscillation of a loop-driven sink.** The first sink on vout was
driven from vo1 at 12 to 30 uA. Its sense node needs about 1 us to trip and
vo1 must swing about 0.4 V to reach the threshold, so at 1 uA (tt) the sink
and the loop took turns and vout oscillated. The sink is now two parts in
ldo_discharge: a strong sink driven by the release detector of stage1
(fb above vref by about 25 mV, mirrored x4, x8 and x32), and a weak bleed
from a 1/10 replica of the sub pass against I_B/4, which takes out the last
tens of mV.

**Limit cycle at -40 C and 3.0 V.** With Cc on cc alone, vo1 rose only at the
mirror current when vout rose, and after the 0 to 10 mA step at ss and ff,
-40 C, 3.0 V vout oscillated between about 0.95 and 1.4 V near 0.5 to 0.9 MHz
for the whole plateau; the step overshoot at tt was 387 mV. Cc was split
between the NMOS cascode's source (cc) and the PMOS cascode's source (ccp),
0.75 pF each at first: tt step overshoot 123 mV, release 227 mV, and 0.03 mV
of ripple at ss, -40 C, 3.0 V. With the feedforward OTA of this issue the
split is no longer what prevents the limit cycle (next note but one).

**Start-up overshoot of 12 % at fast_hot.** With Cc at 1 pF on cc and 1 pF on
ccp, the 10 us ramp to 3.0 V with 1.2 Mohm gave 11.7 % (0 pF) and 12.1 %
(100 pF). ccp sits one VSD below VIN, so its capacitor had to follow the
0.3 V/us ramp, about 0.3 uA, more than stage1 gives at light load; vo1
lagged VIN by 0.45 to 0.6 V and the sub pass kept charging vout past 1.2 V.
Tried in turn: a direct pull-up of vo1 from the release detector, x32
(11.6 %) and x256 (11.5 %); a release pair at lower density with a x32 fold
boost (10.6 %); ccp at 0.5 pF (8.0 %, 7.1 % with the release change), at
0.25 pF (4.0 %), and no ccp with 2 pF on cc (0.26 %). Without ccp, the 100 pF
load step at fast_hot rang near 10 MHz for about 1 us (585 mV above the
settled level, 595 mV of undershoot), so ccp stays at 0.25 pF and cc at
1.75 pF: fast_hot load step 357 mV of undershoot and 84 mV of overshoot, and
the quiescent bench at ss and ff, -40 C, 3.0 V showed 0.025 and 0.014 mV of
ripple with no limit cycle.

**Release detector threshold.** At fast_hot during the start-up ramp the
detector balanced at fb = vref + 55 mV, not 25 mV: its 1 um/2 um and
2 um/2 um pair ran in moderate inversion on a tail near 220 nA. The pair is
now 2 um/1 um and 4 um/1 um, and its excess goes x32 into the fold.

**Release detector too slow.** With an I_B/2 sink and an I_B tail, the
release node (about 70 fF) moved on a few nA near the threshold, so the
strong sink stayed on about 2 us after fb came back and the release settled
to 1.85 % at slow_cold. The detector's fb side is now mirrored onto release,
so release is pulled down hard below the threshold; the tail is 2 I_B. The
slow_cold release then settled to 0.22 % at 100 pF.

**Release with no load capacitor.** The last milliampere of the 1 us release
ramp lifted vout by 300 to 500 mV within about 50 ns, before the loop could
turn the main pass off (the local loop of Cm attenuates by about 0.4, so vout
must move 2.5 times as far as vo2). A 2 pF Cm gave 423 mV at fast_hot but
worsened the slow_cold undershoot from 406 to 470 mV and the tt release from
167 to 329 mV, and was not kept. A clamp kicked through 0.6 pF from vout
(ldo_discharge) idles near 20 nA and sinks milliamperes on a fast rise:
fast_hot 505 to 352 mV, tt 502 to 342 mV.

**vo1 left at VIN after a release.** After a release vo1 sat at VIN, and at
slow_cold came back at the light-load slew of about 0.1 V/us only after fb
went below vref; the bleed and the divider took vout 60 to 70 mV under
1.2 V and the release settled to 1.5 to 2.1 % at 130 us. A weaker bleed only
delayed the dip. The bleed's deficit now also pulls vo1 down (xvo1clamp), so
vo1 rests near the level where the sub pass turns off: 0.29 % at slow_cold,
0.09 % at tt, 0.14 % at fast_hot.

**First dip of the load step.** The undershoot was 402 to 413 mV at all three
corners, set by the swing of vout that pulls vo1 down through C1/Cc before
the sub pass delivers. Cc at 2 pF gave 379 to 388 mV, with 84 to 87 deg of
phase margin at light load (60.5 deg at fast_hot, 1 uA) and 55 deg at
slow_cold, 10 mA. A smaller sub pass (80 um of 120 um) to cut C1 helped at
tt and fast_hot but worsened slow_cold (417 and 485 mV), and was not kept.

**Main pass hold as a timer.** Taking out the 15 us timer of mainhold with the
first feedforward OTA let the OTA pull vo2 down while VIN was near 1 V, and
the start-up overshoot came back at 8 to 10.5 % at the crossings
ff_cold_high, ff_hot_low, sf, fs and both passive crossings (8.9 % and
12.9 % at tt, 100 pF). The hold is now a latch: reset while the bias is dead,
set when fb comes within about 45 mV of vref (near) or when a 1/1200 replica
of the sub pass carries more than 4 I_B (sat, near 200 uA at tt), so a
loaded start-up, where fb stays low until the main pass conducts, lets it go
as well. sf at 100 pF then gave 1.57 %.

**Near detector loading the start-up boost.** The first near detector shared
the start-up boost's pair and loaded its vref side with a 12 nA sink, which
left the fb side at 8 nA against the boost's 10 nA sink at balance. At sf the
start-up boost then ran in regulation and vout settled at 1.248 V. The near
detector now has its own pair and a mirrored comparison.

**Feedforward OTA biased from the pass replicas.** The first OTA had a fixed
bias near I_B/4 (gmf 0.24 uS at tt, zero near 60 MHz). Its pull-down half now
takes its bias from a 1/4000 replica of the sub pass and its pull-up half from
a 1/5800 replica of the main pass, each clamped by a limit from I_B. At heavy
load the pull-down boost's gain and delay set the feedforward path
oscillating near 4 MHz; a second sink that follows the main pass replica now
closes the boost while the main pass carries load. The follower sinks ran in
triode at slow_cold once their cascodes carried more than about 20 nA from
nbias, so the cascodes take their gate from a two-diode reference. A DC twin
of the pull-up, behind a 1.2 Mohm and 1 pF low-pass, returns the pull-up's DC
current to vss, so the OTA puts no DC current into vo2 and its offset does
not move I_ON.

**I_ON from the bias current.** The first stage2 took its threshold from
I_B, which spreads 0.53 to 1.8 times over the corners and about 10 % over
mismatch. It now takes I_ON from a local VGS/R reference. That reference's
loop rang at fast_hot, where nbias and its gain are highest, until its
dominant pole got 1.9 pF and 2 Mohm of degeneration. Its start took about
70 us at slow_cold, because one nbias unit had to pull the capacitor down
from VIN, so a kick pulls ref_err down until the units conduct. The kick
first misfired near the operating point at slow_cold under mismatch, and is
now released by a current ratio rather than a VT.

**Second-stage boosts.** The threshold source of the pull-down boost first
hung on a node that the swing of its detector moved, which coupled the
detector into its own threshold; it now hangs on ref_err. Without a cap, the
boost overshot vo2, and at heavy load it fired on ripple and oscillated; a
main pass replica now ends it once the main pass carries a few mA, and a
replica limit caps it. Longer replica stacks added capacitance on vo1 and
slowed it. The block bench's slew figure was capped by its own drive at
first, and now steps vo1 with vo2 resting at VIN and reads the steepest
slope of vo2.

**NMOS gate length.** The kit's DRC (Gat.a3) sets 0.45 um as the least gate
length of sg13_hv_nmos (0.4 um for the PMOS). Every NMOS drawn at 0.4 um was
moved to 0.45 um.

**Feedback node loaded by its wiring.** The first extracted core put 52 fF of
wiring on fb; against the divider's capacitors the divider's phase at 1 MHz
went to -8.5 deg (1 uA) and -13 deg (10 mA) from -1.4 deg, and the 10 mA
phase margin at tt fell from 53 to 41 deg. The floorplan now keeps fb short
and spaced (QUIET in layout/ldo_core.py): -1.4 to -2.1 deg.

**Drawing rules met in the layout.** A diode-connected PMOS at L 0.4 um puts
its gate contact's Via1 and its strip's Via1 0.20 um apart on one lane, under
the 0.22 um of V1.b; such diodes are drawn at L 0.5 um. Runs of PMOS more
than 20 um from an n-tap failed LU.a in the new feedforward rows; taps now
stand between the groups. Every part of N+Activ outside NWell lies within
20 um of a substrate tie, as LU.b of the kit's latch-up rules asks of any
portion: taps stand on both sides of the middle sink in each sink row of
stage1 and in the middle of stage2's mirror, and the taps of discharge_n
span their row to reach stage2's 46 um long standby sink above it. The
kit's KLayout deck flags only an N+Activ shape with no part in reach, so
``make layout`` checks each part and stops when one lies farther; in the
layout as drawn the farthest part lies 18 to 19 um from a tie.

**I_ON read before it settled.** The ion bench first read the sub pass
share at 50 to 60 us: 528 uA at slow_cold, still falling by about 70 uA
every 5 us. Read at 82.5 to 90 us and refused when it had moved more than
3 % since the 7.5 us before, it refused 3 of 30 mismatch samples at
slow_cold (3.2 to 4 % moves); a 250 us run of one of them settled with a time
constant near 11 us (641, 553, 517, 504, 500, 498 uA in 10 us windows from
60 us). A longer run would have cost CI about a third more on 90 runs. A DC
operating point taken after a power-up (optran, then op) was tried and
dropped: it gave 607 uA where the transient settles at 498 uA, and a run on
from it left that point within 10 us. The bench now reads three 10 us windows
from 60 to 90 us and takes the Aitken limit of the tail when it is still
moving (492 uA for that sample), and refuses a sequence that is not a
decaying tail.

**Bursts of oscillation on a 2 mA plateau under mismatch.** In the
same runs, slow_cold mismatch sample 12 (the one with the highest I_ON, 808
uA once settled, against 268 to 492 uA for the others) oscillated near
2 MHz with 400 mV peak to peak in bursts from 20 to 75 us, while its sub pass
share passed 900 to 1000 uA, and was quiet from 90 us on. vo1 and vo2 both
swing; vout tops out flat near 1.33 V for about 0.3 us a cycle. Cutting the
kick clamp's capacitor to 1 % (a copy of the extracted netlist) changed
nothing, so the clamp is not the cause. The loop bench at 2 mA with the same
seed found vout ringing by 102 mV (0 pF) and 381 mV (100 pF) after its 60 us
power-up; at the DC point that it then solves, the small-signal margin at
100 pF is 45.3 deg at 4.17 MHz, so the burst is a large-signal cycle. In each
cycle, while vout sits near 1.33 V, vo1 rises (the sub pass turning off)
and vo2 falls (the main pass turning on). With the output of stage2's
pull-down boost (xmp) cut in a copy of the extracted netlist, the same
sample shows no burst: the share falls smoothly from 1320 uA at 30 us to
817 uA at 150 us, 0.4 mV of ripple at most from 50 us. So the boost, whose
threshold near 1.4 I_ON is set by its own replica and xmth, fires near the
operating point when mismatch puts I_ON close to that threshold (this
sample: I_ON 2.3 times its nominal 358 uA), and the slow settling of I_ON
after start-up (the ref_err loop) carries the share through the boost's
threshold for tens of microseconds.

Raising the boost's threshold to about 2 I_ON (xmth 60 um, xlimit 14.5 um)
ended the bursts at slow_cold (30 samples, start-up settling at most
0.29 %; one sample's share was still falling through 1.46 mA at 90 us) but
made the 100 pF step at ff, -40 C, 3.0 V ring to 785 mV of undershoot and
1.80 V. With the boost's output cut instead, nine loadstep runs (tt,
slow_cold and fast_hot at 0 and 100 pF; ff and ss at -40 C, 3.0 V; ss at
85 C, 1.5 V; copies of the extracted netlist) gave at 100 pF an undershoot
of 363, 360 and 360 mV at tt, slow_cold and fast_hot (364 and 361 mV at tt
and slow_cold in an earlier signoff run with the boost, whose folder was not
kept), 410.1 mV at ss, 85 C, 1.5 V
(410.8), 318.6 mV at ff, -40 C, 3.0 V (319.1) and 350.7 mV at ss, -40 C,
3.0 V (383.9), and the step overshoot there fell from 217 to 165 mV: the
feedforward OTA's pull-down, biased
from the sub pass replica, now does the boost's work. The pull-down boost
is removed from ldo_stage2 (13 devices), and its rows from the layout.
In the signoff run of 2026-12-22 after the removal (``signoff run
signoff/ldo.toml``, 22 min on 8 cores), the start-up settling of the 2 mA
plateau stayed within 0.36 % over the 90 samples, the step overshoot at
-40 C, 3.0 V was 169 mV (ss) and 161 mV (ff), and the undershoot at ss,
85 C, 1.5 V 401.9 mV. The boost had also held the sub pass share near its
threshold: without it the nominal I_ON rose from 449, 358 and 601 uA to
639, 472 and 765 uA (tt, slow_cold, fast_hot), and over mismatch at
slow_cold from at most 492 uA to 257 to 1081 uA, one sample over the
1000 uA of threshold_current_mismatch. The spread of the balance that sets
I_ON (about 2700 times any DC current into vo2) is the next thing to
narrow; the row stayed in signoff/pending until the cause was found (Idle
of the pull-up boost under mismatch).

**Crossings on the schematic.** ``make crossings`` first ran on the
schematic. There, sf and fs stopped with a time step too small near 15 us
in the quiescent and start-up benches, the supply bench found no operating
point at ff, -40 C, 1.8 V, and the 100 pF step at ff, -40 C, 3.0 V rang to
480 mV of undershoot and 363 mV of overshoot. With the extracted core the
same runs complete, and the ff, -40 C, 3.0 V step gives 319 mV and 99 mV
(``signoff sim signoff/ldo.toml loadstep --corner fast_hot --at temp=-40
--at vdd=3.0``). The crossings now run with the extracted core, as the rows
are judged.

**Load step at the two far crossings.** With stage2's pull-down boost still
in, the locked load_step_undershoot missed by 11 mV at ss, 85 C, 1.5 V
(410.8 mV) and held at ss, -40 C, 3.0 V (383.9 mV); the step overshoot at
ss, -40 C, 3.0 V with 100 pF was 217 mV (401.9, 343.9 and 169.3 mV once the
boost was removed).
Three changes to Cc, ccp and Cm were run at both crossings on copies of the
extracted netlist (recorded under doc/attempts): the larger Cc that mends
the hot crossing (399.3 mV) takes the cold one to 417.4 mV. The cause is the
first dip at 85 C, about 0.1 us into the edge, set by how soon vo1 leaves
its light-load level.

**Loaded start-up overshoot, first seen.** At sf with a 120 ohm load and
100 pF, vout rose 5.2 % above its settled value after the VIN ramp (fs:
0.7 %), with stage2's pull-down boost still in. No row limited this then:
startup_overshoot is read at 1 uA (see the last notes).

**Waveforms after the removal of the boost.** Read from reruns of the
signoff run's decks with the waveforms written: at fast_hot with no load
capacitor the step rings near 10 MHz for about 0.2 us (0.60 to 1.42 V), then
vout sits near 1.05 V for about 1 us and returns to 1.2 V by about 3 us after
the edge; the release overshoots to 1.54 V and then dips to 1.08 V, 0.4 us
after the end of the edge, back by about 5 us. At ss, -40 C, 3.0 V with
100 pF the release dips to 1.16 V about 3 us after the edge and returns over
about 10 us, the tail that load_release_settling_cold_high reads (0.92 %).
No row limits the dips below 1.2 V after a release or the step's undershoot
with no load capacitor; the locked undershoot is read at 100 pF.

**Start-up into a 10 mA load at -40 C and 3.0 V.** ``make crossings`` with
the extracted core found the output of a start-up into 120 ohm at ss, -40 C,
3.0 V rising 38 % above its settled value (33 % at 100 pF): vout stays near
0 V until about 8 us, then jumps in spikes and reaches 1.66 V near 13 us
before it settles by 15 us. No row read it, since startup_overshoot is taken
at 1 uA: startup_loaded_overshoot (every corner) and
startup_loaded_overshoot_cold_high (ss and ff at -40 C, 3.0 V) now do, the
latter open. The same runs gave 5.4 % at sf and 6.5 % at tt with res wcs and
cap bcs (100 pF), crossings with no corner of their own. Mended below (Loaded start-up relaxation);
a rerun of the ss, -40 C, 3.0 V deck with every node written shows the
sequence: the main pass latch lets go on sat at 8.6 us while fb is still near
0.05 V, vo2 falls from 2.5 to 1.45 V within about 0.1 us and vout jumps to
0.8 V, and the loop then rings with vo1 swinging between 1.6 and 2.7 V until
about 14 us; vout's spikes at 12 and 13.3 us (1.42 and 1.66 V) come with
dips of vo1 and pulses on sat. The bias is still rising until VIN stops at
10 us.

**A crossing that ngspice could not solve.** At ff, -40 C, 3.0 V the loop
bench at 3 mA and 100 pF stopped in its transient operating point with a
singular matrix at stage1's tail device. The same deck without ``klu`` in
its options ran and gave 123.9 deg of phase margin; the runs keep KLU for
their time. After the start latch was added, ``make crossings`` of the same
day ran this bench there with KLU (phase_margin_transition 90.1 deg or
more), so the item has left signoff/pending; the stall was not traced to a
node.

Loaded start-up relaxation
--------------------------

**Failure.** Into 120 ohm at ss, -40 C, 3.0 V, vout rose 38 % above its
settled value at start-up (33 % at 100 pF); at ss the overshoot grew with
VIN (0.26 % at 1.5 V, 4.2 % at 1.8 V, 18 % at 2.4 V, 14 % at 27 C and
3.0 V), and sf and tt with res wcs and cap bcs gave 5.4 % and 6.5 % with
100 pF. The schematic relaxed in the same way, faster and from below, so
that it stayed under 5 %.

**Cause.** Read from a rerun of the ss, -40 C, 3.0 V deck with the nodes
and the drain currents on vo1 written. Once sat let the main pass go, the
feedforward OTA's pull-down boost, with fb far below vref, pulled vo2 down
past its 10 mA level, and vout jumped by several hundred mV within about
0.1 us. Each jump drove cc up through Cc (to 0.8 V against about 0.25 V in
regulation), which cut off stage1's NMOS cascode; for about a microsecond
nothing pulled vo1 down, vo1 drifted up on the PMOS cascode's current, the
sub pass turned off, and stage2's pull-up boost (the sub pass below 0.2
I_ON) pulled vo2 up until vout fell 0.4 V below its level, where the
OTA's boost fired again. The cycle ran between the two boosts, with
stage1 out of the loop, until the sub pass stayed on.

**Fix.** A second latch in stage1, start, is set while the bias is dead and
cleared at the first near, that is when fb first comes within about 45 mV
of vref. While start is high, ldo_ffota's pull-down boost is held off and a
fixed 5 I_B pulls vo2 down instead, so that under a heavy load the main pass
comes on at about 5 I_B over Cm, a slew that stage1 follows. In regulation
start is low and both new parts carry nothing. On copies of the extracted
netlist with the new devices added (the set device then 1 um and the keepers
0.3/4 um), the loaded start-up overshoot fell to
at most 0.41 % over ss at -40 C from 1.5 to 3.0 V, ss at 27 C, 3.0 V and
85 C, 1.5 V, tt, sf, fs and both passive crossings of tt, and to at most
1.54 % with ff devices (fast_hot, -40 C at 3.0 V and 85 C at 1.5 V; 1.44 to
2.02 % before), with CL 0 and 100 pF where run; the unloaded start-up at
fast_hot stayed at 3.4 %. As first drawn (those sizes, in the rows of
mainhold's latch), ``signoff sim
signoff/ldo.toml startup --corner slow_cold --at temp=-40 --at vdd=3.0
--at rload=120 --at cload=0`` gives 0.21 %, with vout at 1.2 V about 18 us
after the ramp starts and start cleared at about 21 us. With the final
sizes and placement, the signoff run of 2026-12-22 gives 0.19 % there and
make crossings of the same day at most 1.54 % over the eight crossings.

**The latch's own flip.** With the set device of start at 1 um and its
keepers at 0.3/4 um, as in the latch of mainhold, ngspice stopped with a
time step too small in one of 30 mismatch samples at tt in the ion bench
(sample 8), and with the set device widened to 4 um alone in another
(sample 25), each time near 17.9 us while start fell slowly:
near rises at a few nA, and the set device and the keeper fought for
microseconds near the latch's trip point. Removing any one of the new
devices from that sample's deck let it run, so the stall is numerical, but
the slow flip was real. The set device is now 4 um wide and the keepers
0.3/8 um, so that start flips soon after near rises; the 30 samples at tt
then ran (385 to 528 uA).

Idle of the pull-up boost under mismatch
----------------------------------------

**Failure.** Over 30 mismatch samples at slow_cold one sample gave an I_ON
of 1081 uA (the bench's limit of its settling share) against at most
1000 uA, where the other 29 lay between 257 and about 600 uA.

**Cause.** A rerun of that sample's deck with the drain current of every
device on vo2 written, averaged from 80 to 90 us: the eight pull-up units of
stage2 gave 130 nA, the feedforward OTA's pull-up and its DC twin netted
10 nA, and the OTA's pull-up boost (lift, then 36 times the excess of its cross
device) gave 332 nA, all against 473 nA of stage2's pull-down. The boost
idled on in regulation: its cross device, which should carry 1/2.5 of its
sink, carried about 9 nA more than the sink, and the 332 nA of DC into vo2
pushed the balance that sets I_ON to the sub pass's saturation.

**Fix.** The boost's sink is 5 units of its bias instead of 4, 3.1 times
the cross device's current, which moves its threshold by an estimated
n UT ln(3.1/2.5), about 7 mV at fb at 27 C. On the same sample's deck one
more unit alone brought I_ON to 348 uA. Drawn with the start latch as it
then was, ``signoff sim signoff/ldo.toml ion --corner slow_cold --samples
30`` gave 301 to 424 uA over the 30 samples (not the same draws as before,
since the extracted netlist changed); the signoff run of 2026-12-22 with
the final layout gives 261 to 400 uA there. The release rows moved by less than 2 mV at
fast_hot (load_release_overshoot 343.8 mV with no load capacitor).

**Placing the start latch.** Drawn first at the ends of the two rows of
mainhold's latch, the start latch widened them and moved the sat replicas
on vo1, whose wiring grew from 74.4 to 82.0 fF; load_step_undershoot_hot_low
went from 401.9 to 409.2 mV. Drawn as two rows of their own beside those
rows, vo1's wiring is 71.5 fF and the row gives 398.3 mV in the signoff run of
2026-12-22, met by 1.7 mV, so its three attempts are no longer listed as
out of reach. load_step_overshoot with no load capacitor, the first ring of
the step, moved between 204.7 and 237.7 mV at fast_hot over these drawn
variants, with no device of the step's path changed but one more unit in
the sink of the OTA's pull-up boost; a rerun of the fast_hot deck with one
finger of that sink narrowed from 5 to 4 um (half a unit) gave 237.7 mV
again, so the boost, which barely moves within the first ring, is not what
moved it.


**The release clamp against the first ring.** On copies of the fast_hot
deck with no load capacitor from the CI run of 2026-12-22, the discharge
clamp on vout (kicked through 0.6 pF) was doubled, made four and eight
times as wide: load_step_overshoot went from 237.7 to 227.0, 215.4 and
204.3 mV, and a second kick capacitor alone gave 237.1 mV. The clamp's idle
current grows with its width, and even eight times does not reach 200 mV, so
the clamp was left as it is; the row stays out of reach.

Rows over mismatch
------------------

**Failure.** The rows of the load transient, the loop and the load
regulation are judged without mismatch. ``make mismatch`` of 2026-12-23
(benches/mismatch.toml, with the extracted core, recorded in
doc/mismatch.md) repeats them over 10 fixed-seed samples at their worst
corners, and five of them miss in some samples:

.. list-table::
   :header-rows: 1
   :widths: 28 14 44

   * - Row over mismatch
     - Limit
     - Samples
   * - load_step_undershoot, 100 pF
     - 400 mV
     - 344 to 502 mV at tt (2 of 10 over), 340 to 548 mV at slow_cold (4),
       342 to 444 mV at fast_hot (1), 391 to 456 mV at ss, 85 C, 1.5 V (6)
   * - load_release_settling
     - 1 %
     - 0.13 to 2.60 % at slow_cold, 100 pF (5 of 10 over), 0.19 to 1.06 %
       at ss, 85 C, 1.5 V (1); every sample met with no load capacitor and
       at fast_hot
   * - phase_margin at 10 mA
     - 45 deg
     - 44.8 and 44.9 deg (100 pF and none) in sample 3 at slow_cold, 54.5 to
       66.0 deg in the seven others, and 84.5 to 99.7 deg at fast_hot
   * - load_regulation
     - 5 mV
     - 2.0 to 16.6 mV at tt and 1.3 to 13.7 mV at fast_hot (9 of 10 over at
       each), against 1.3 to 1.6 mV without mismatch
   * - load_step_overshoot, out of reach
     - 200 mV
     - 215 to 338 mV at fast_hot with no load capacitor (every sample over),
       209 and 216 mV in two samples at 100 pF

Met in every sample: load_step_settling, load_release_overshoot (at most
394 mV), output_voltage (at most 1.56 %), the start-up rows at fast_hot,
cold_high_ripple (at most 0.38 mV, no limit cycle), quiescent_current
(1.38 to 1.64 uA) and psr (at least 37.2 dB, at slow_cold).

Two samples of the loop bench at slow_cold read 420.5 and 428.4 deg. The
bench takes 180 degrees plus the continuous phase at the last 0 dB
crossing, and there the phase had gathered a turn, so their true margin is
not read and a row of at least 45 degrees would pass them whatever it is.

**What the waveforms show.** Reruns of slow_cold decks with the same seeds
and vo1 and vo2 written, each giving the figure of ``make mismatch``. On the
step, samples 4 (340 mV) and 8 (548 mV) follow each other through the first
dip (0.86 V at 70.1 us). In sample 8, vo2 passes 1.25 V about 30 ns later
and falls at about a third of the rate (3.5 against 11.2 V/us from 1.25 to
0.6 V), and vout dips to 0.65 V at 70.47 us while vo1 is pulled 0.15 V below
vss through Cc. The feedforward OTA's pull-down boost, which is meant to
pull vo2 down once fb is some 40 mV below vref and whose threshold is a
comparison of small devices, is the first suspect. The currents into vo2
were not written, so the cause has not been traced to a device. Sample 8 is
the worst for the step at every corner. On the release, sample 1 has vo1
still at VIN 4 us after the edge while vout falls to 1.13 V, and vout then
returns over about 20 us with vo1 near its settled level, which fits the
light-load loop's crossover (28.0 kHz at 1 uA and 100 pF in the nominal
slow_cold loop run of the same make mismatch); the sink currents were not
written. The spread of the load regulation has not been traced either.

**Fix.** None yet. Each of these stands in signoff/pending with its
figures, and the rows are not met on every die until they are mended.

Operating points of the model's block runs
------------------------------------------

The model needs the forward path (ldo_bias, ldo_core and ldo_pass_main) at
the regulator's operating point, but without the divider, so that the
divider can be run alone. Three ways to get it failed before the one in use.
The figures of this note come from decks of the model bench run by hand at
the corner named, with the extracted core, unless they name a signoff run.

**Forcing fb and vout.** With fb and vout forced by sources to the values of
a closed-loop run at tt and 100 uA, vo1 went to 0.37 V and the forced
source took 6.5 mA, because the forward path's DC gain from fb is so high
that the difference between two netlists' solutions (14 uV) or the printed
precision of fb already drives vo1 to a rail.

**A DC-only loop break.** A 1 GH inductor from the divider to fb, with fb
driven through 1 kF for AC, is a short at DC, but ``optran`` finds the
operating point by a transient, through which the inductor carries no
current: fb stayed at 0 V and vout at VIN. A plain ``op`` without
``optran`` landed with stage1's start latch set and vout at 0.62 V, and
switching the inductor after a first operating point made ngspice lose it.

**Fix.** The forward path is closed by a noiseless ideal divider (two
resistors with ``noisy=0``, each half of the real divider's measured
resistance, so beta is 0.5 and vout sees the same load), and the block run
reads fb - vref. The operating point comes from ``optran`` as in the
benches, and each run refuses one whose vout is not twice vref plus the
offset or is more than 2 % from 1.2 V. The run that gives the gain also
runs on for 20 us and is refused if vout moves by more than 5 mV, as the
loop bench does, because an operating point alone cannot show ringing.

**Settling of the level.** ``optran`` uses the end of its transient as the
operating point, without a Newton step after it. At tt and 10 mA the
offset read -15 uV after 60 us (50 ns steps), +61 uV after 40 us (100 ns)
and +325 uV after 30 us (200 ns), against -10 uV after 400 us and -9 uV
after 1 ms; the bench's 300 us power-up (100 ns) gives -10.6 uV in the
signoff run of 2026-12-23. The leakage-fed gates of
the release detector's mirrors (``strong`` of ldo_discharge, ``rpull`` of
stage1) decay over milliseconds with picoamperes, and vout crept from
1.19971 V at 60 us to 1.19999 V at 1.5 ms in a 3 ms transient at tt and
100 uA. The regulation figures take 300 us, the noise and mismatch runs,
which read no level that finely, 60 us. Steps of 200 ns in the 300 us
power-up stopped at fast_hot and 10 mA with 'timestep too small', and 100 ns
stopped the regulator's power-up to 3.0 V at tt in the line curve of
``make sweeps``, which therefore takes 50 ns.

**The same tail in the benches.** dcreg reads the output on 20 us plateaus
of a load staircase, and the first line curve of ``make sweeps`` on 20 us
steps of VIN. At tt they gave 1.62 mV over the load and 2.02 mV over VIN
at 100 uA, mostly on the plateau that follows a step (2 mA, and VIN 1.5 V
after a fall from 1.8 V). From settled operating points the model gives
0.025 mV and 0.005 mV at tt. The locked load_regulation row (at most 5 mV)
is met by the transient figure, which stays as it is and is the pessimistic
one. The sweeps now read settled operating points, and ``make sweeps`` of
2026-12-23 gives spreads of 0.03, 0.05 and 0.89 mV over the load at tt,
slow_cold and fast_hot (model 0.025, 0.045 and 0.89 mV) and 0.00, 0.01 and
0.39 mV over VIN at 100 uA (model 0.005, 0.005 and 0.39 mV).

Load-dependent offset of stage1's load replica
----------------------------------------------

**Failure.** Over 10 fixed-seed mismatch samples (``make mismatch`` of
2026-12-23) load_regulation read 2.0 to 16.6 mV at tt and 1.3 to 13.7 mV at
fast_hot against 1.3 to 1.6 mV without mismatch, and the spread of vout grew
with the load. The loop bench at slow_cold and 10 mA gave a DC loop gain of
37 to 73 dB over 20 samples against 66.7 dB nominal, of either sign at 10 Hz
(``signoff sim`` of the loop bench with a 20-sample row, extracted core,
2026-12-23).

**Cause.** Stage1 adds a replica of the main pass current (xrep on vo2) to
its tail and to both fold sinks. At 10 mA the fold copies carry about six
times the fold sinks, and they were single 8/2 um devices, so their
mismatch is a difference of microamperes between the two fold branches
that grows with the load: an offset at stage1's input that moves vout by
up to 16 mV between 1 uA and 10 mA. Breaking the loop in hand decks of seven of
the 20 slow_cold samples showed the same replica as a local loop (vo2, xrep,
the fold copies, vo1, stage2, vo2) whose DC gain with fb held ran from -54
to +49 against 0.44 nominal, and which cost 1.5 to 10.7 degrees of margin
at the crossover.

**What was tried.** Each fold side took the replica's share through two
copies of about 460 um2 (20.5/22.5 um), and the replica ran at four times a
side's copy current into a short 58/8 um diode, so that repd still followed
the load near the handover in spite of the copies' gate load. On the
extracted core (``signoff run signoff/ldo.toml`` of 2026-12-23 with this
change alone) load_regulation_mismatch read 0.59 to 5.95 mV over its 20
runs (3 over 5 mV) and output_error_heavy 1.19 %, but load_step_overshoot
rose to 284 mV at fast_hot with no load capacitor (238 mV before),
load_step_overshoot_cold_high, met before at 185 mV, missed at 228 mV,
phase_margin_mismatch read 39.0 to 103.2 degrees, and one sample at ss,
85 C, 3.0 V swung by 1.23 V at 10 mA in the quiescent bench, a limit cycle.

**Status.** Not kept, because rows that met before missed (doc/attempts,
load_regulation_mismatch 1).

**Second attempt, kept.** Each fold side takes the replica's share through
two separate 8/4 um copies (64 um2 a side against 16 um2), placed ABBA, and
every device on repd has L = 4 um. xrep is 1.4/4 um, 1/5000 of the main
pass, into a 32/4 um diode at twice a side's copy current, so repd stays
within about 2.5 times its former time constant. In the signoff run of
2026-12-23 load_regulation_mismatch read 1.48 to 5.58 mV at tt and 1.21 to
5.85 mV at fast_hot (3 of 20 over 5 mV), output_error_heavy -1.36 to
+1.33 %, and load_step_overshoot_cold_high and the quiescent bench's
ripple rows met. The fold sinks and the PMOS mirror load keep their own
mismatch, an offset that gm1 scales down as the load grows, so a floor is
left even with ideal copies (doc/attempts, load_regulation_mismatch 2).
load_regulation_mismatch stays in signoff/pending. A third attempt would
let the replica lift the gate of the large fold sinks themselves.

Handover to the main pass
-------------------------

**Aim.** Below I_ON vo2 rested at VIN and the main pass was off, so on a
load step vo2 had to slew down by a VSG of the main pass before the main
pass conducted, and the feedforward boost then overdrove vo2: vout rang
238 mV above its 10 mA level at fast_hot with no load capacitor, the open
load_step_overshoot.

**First cut, not kept.** A standby diode of one main-pass finger at I_B/46,
a return pull-down that followed vo2 from the standby level to vss, and a
feed through sixteen main-pass fingers gated by vo2 that sourced every
pull-up on vo2, with a bypass of the feed while VIN ramps on 0.2 pF. On the
schematic it met main_pass_idle and cut load_step_overshoot to 82 mV at
fast_hot, but with the core extracted and the heavier replica copies of the
previous note it missed startup_overshoot (8.1 % at slow_cold, no load
capacitor) and load_release_settling (1.11 %). A sub-pass share of stage1's
dynamic bias rang at 200 to 300 kHz at 1 uA, and a fixed second tail source
deepened the step at ss, 85 C, 1.5 V (411 against 401 mV), so neither was
kept.

**Design.** ldo_stage2 holds the standby. xstandby, one main-pass finger as
a diode, and the shift device xshift run at I_B/46 from a long sink, so
the main pass idles at about 70 times that finger's current. The four
return units sit one VSG of xshift below the standby node with their
sources on vo2, so they pull vo2 down while it is above the standby level
and are off once it is below. Stage2's pull-ups (xupa to xuph and the boost
xmpu) draw from a feed node that six main-pass fingers gated by vo2 supply,
and the OTA's linear pull-up and its DC twin draw from two fingers of their
own (xupfeed), so the pull-ups can give at most 6/70 and 2/70 of the main
pass current and starve as vo2 nears the standby level. The OTA's lift
boost stays on VIN, since it idles off in regulation. While VIN ramps, the
switch xbypass feeds the pull-ups from VIN until ramp, charged at I_B/2
into 0.21 pF, catches up with VIN: with a starved feed vo2 lagged VIN and
the main pass pushed 1.5 to 2 uA into vout, 6.2 % of start-up overshoot at
fast_hot on the schematic. The new rows of the core are drawn beside the
release clamp, so that every row on vo1 and vo2 keeps its place: with them
stacked into the left column the extracted hot-low step read 410.9 mV
against 398.65 mV (``signoff sim`` of the loadstep bench at ss, 85 C,
1.5 V, 2026-12-23).

**Figures.** ``signoff run signoff/ldo.toml`` of 2026-12-23 on the design
with the standby, the replica copies of attempt 2 (doc/attempts,
load_regulation_mismatch 2) and the OTA's follower bias of the next note,
extracted core:

- main_pass_idle 0.129 to 0.154 uA at fast_hot and 0.058 to 0.076 uA at ss,
  85 C, 3.0 V over 10 samples each (at most 0.3 uA);
- quiescent_current 1.50 uA at tt, core_quiescent_current 0.97 uA
  (``signoff run signoff/ldo_core.toml`` of the same day);
- I_ON 361 to 536 uA at tt, 294 to 412 uA at slow_cold and 475 to 693 uA at
  fast_hot over 30 samples each;
- load_step_overshoot 88.2 mV at most (tt, 100 pF), 5.6 mV at fast_hot with
  no load capacitor, where it was 237.7 mV;
- load_release_overshoot up to 362.7 mV at fast_hot with no load capacitor
  (343 mV before), startup_overshoot up to 2.99 % at fast_hot and 1.00 % at
  slow_cold with no load capacitor (0.15 % before);
- load_step_undershoot 352 to 354 mV at the corners with 100 pF, 393 to
  418 mV at ss, 85 C, 1.5 V over 10 samples, and 466 to 517 mV with no load
  capacitor.

**Status.** Kept. It closes load_step_overshoot and meets main_pass_idle,
but it does not lower the undershoot: the first dip comes near 1 mA, before
the main pass is needed, while the sub pass alone carries the step and vo1
is pulled down through Cc (waveform of the loadstep bench at fast_hot with
no load capacitor, 2026-12-23). load_step_undershoot_hot_low,
load_step_undershoot_no_cap and the stretch stay open. The current into
vo2 from the standby near I_ON was not measured apart; the spread of I_ON
above is the only figure that bounds it. Stage1's dynamic bias still
follows the main pass alone.

Phase margin over mismatch at 10 mA
-----------------------------------

**Failure.** Over 20 fixed-seed samples at slow_cold and 10 mA (``signoff
sim`` of the loop bench with a 20-sample row, extracted core, 2026-12-23)
the loop bench read 39.9 to 86.8 degrees (nominal 64.7), and two samples
read 420.5 and 428.4 degrees.

**Cause.** Hand decks that break the loop at the gates of each path, from
the bench's own operating point (reproducing its margin within 0.6 degrees),
split the margin of seven samples. The feedforward OTA's pull-up adds 8 to
41 degrees of lead, in proportion to its standing current, which ran from
91 to 771 nA (374 nA nominal). That current is set by the fb follower,
whose bias is two units of the upbias sinks less one unit of load on
2 um2 devices, so it spreads twice as much as a unit. The samples under 46
degrees are those with the weakest pull-up (91, 157 and 178 nA). The
replica loop of the previous note took 1.5 to 10.7 degrees more. The
crossover did not move up with gm1, since the low-margin samples cross
lower (253 to 272 kHz against 338 kHz).

The readings over 360 came from the sign of the loop gain at 10 Hz. In 13
of the 20 samples the return ratio had a right-half-plane pole (the replica
loop's gain above one), its continuous phase started at +180 or -180
degrees by the sign of a tiny imaginary part, and where it started at +180
the bench read a turn too high. The loop is stable in those samples (1 + T
encircles the origin once, counter-clockwise). The loop bench now reads the
margin at every 0 dB crossing from the phase wrapped into (-180, 180], and
tests/cases/turn.spice, whose phase falls a whole turn in a notch under
0 dB below its crossover, holds it to the margin of its transfer function.

**Fix.** Every unit of the follower's bias is now two L = 1 um devices in
series, widened so that the pair matches the former 2/1 um unit (4.8 um for
the NMOS units xupbias, xsinkfb1, xsinkfb2 and xcopyfb, 4.2 um for the PMOS
units xupload and xloadfb), so each unit has 8 to 10 um2 against 2 um2. The
heavier proposal, four times the area at a longer L, was dropped after a
single-device check: a 2/1 um copy of a 4/2 um diode carries about 0.52
times its current, which would have halved the shares of xrisesink and
xdownclose. The pull-up's sense mirror went from 2/1 um to 4/1 um with
its x5 output, and with less narrow-width error its real ratio rose from
4.16 to 4.88, so the nominal pull-up at slow_cold is 445 nA against 374 nA.
Hand decks at each loop run's operating point over the bench's 10 samples
at slow_cold, 10 mA and no load capacitor gave 177 to 771 nA (177 to 520 nA
before, on another draw): the follower's bias and the mirror now spread
less (0.10 and 0.13 in log sigma, against 0.28 and 0.22), and what remains
is the cross device against the follower with stage1's offset, and the
upbias limit. phase_margin_mismatch reads 54.1 to 90.7 degrees over its 40
runs in the signoff run of 2026-12-23 (slow_cold 54.1 to 76.1, fast_hot
81.6 to 90.7), and phase_margin 68.6 degrees at least.

Each change of the drawn core renumbers its devices, so a sample of the
extracted netlist draws another die after every redraw: sample 3, the
least margin before, read 55.5 degrees after the replica change alone,
while sample 7 read 41.7. Figures of one sample number before and after a
change are therefore not a comparison of the same die.

Solver breakdown in the loop bench's start
------------------------------------------

One sample (11 of 20) of the loop bench at slow_cold, 1 uA and no load
capacitor stopped in its operating point with 'timestep too small'. A
bisection of the optran's end time puts the stop at 21.3 to 21.6 us, where
the main-pass hold latch flips (q pulled from 1.50 to 1.22 V against its
keeper) and xholdvo2 lets go of vo2. A replay of the same state with the
sparse solver goes through the flip with steps down to 0.17 ns, and the
whole deck without KLU passes (90.3 degrees), so the stop is a breakdown of
KLU rather than a state of the circuit. The sparse solver takes about
4.5 minutes for that run against 36 s, and 50 fF on q mends it, but so does
50 fF on an unrelated node, so no circuit change is shown to mend it.

**Fix.** The bench's power-up now takes steps of at most 20 ns instead of
50 ns, so KLU approaches the flip in smaller steps. ``signoff sim`` of the
loop bench at slow_cold, 1 uA, no load capacitor over 20 fixed-seed samples
(2026-12-23, extracted core) then gave a margin in every sample, 63.1 to
91.0 degrees, with 90.26 degrees in sample 11. A copy of sample 10's deck took
114 s against 89 s at 50 ns. No CI row runs the loop at 1 uA over
mismatch, because 20 samples there would add about five minutes to CI, and
``make mismatch`` draws only 10, so this condition is held by the run
above alone. The latch moves into its own block with a decisive set in the
sequencing work.

Two outcomes of the step without load capacitor at fast_hot
-----------------------------------------------------------

**Finding.** The loadstep bench at fast_hot with no load capacitor reads its
lowest vout, 0.601 V, 14 ns after the edge starts, while the load has moved
by only 0.14 mA. vout then rings near 47 MHz for about 100 ns, and the first
ring sets step_overshoot_mv (237.7 mV on the design before the standby).
Copies of the same generated deck run by hand (2026-12-23, extracted core
of commit f13f9d7) gave this outcome with gear or trap integration, with
reltol 1e-5, with steps of at most 5 ns and with a tenth of the print step.
Copies that only saved more nodes (cc, fb, release and the supply current
together) or that put a 0 V ammeter in the main pass's source took the
other outcome: vout falls smoothly with the load to its first dip, 0.850 V
at 70.098 us (349 mV of undershoot), and the highest ring after it is
89 mV above the 10 mA level. A change of the save list does not change the
circuit, so one of the two is an artefact of the simulator, but which one
was not traced. Its first 2 mV fall within 0.5 ns of the edge, when the
load has moved by 5 uA, makes the deep dip the suspect one.

**Status.** Not resolved. The rows read the bench's own deck, and a bench
change that only moves the outcome would be a work-round of the figure, so
none was made. With the main-pass standby the signoff run of 2026-12-23
reads 496.9 mV of undershoot and 5.6 mV of step overshoot at fast_hot with
no load capacitor. Whether that deck still has two outcomes was not
checked.

Start-up after VIN has been off
-------------------------------

**Failure.** The restart bench powers the regulator up, lets VIN fall to
0 V in 10 us, keeps it there for 20 us, 100 us or 1 ms, and ramps it up
again in 10 us. On the second ramp vout overshot by 6.8 to 11.2 % at tt
(``signoff sim`` of the restart bench, 2026-12-24, extracted core of
commit 5ab4c09), against startup_overshoot's 5 %. The first start-up met
the row at every corner, and every other bench starts from 0 V.

**Cause.** While VIN is off, the nodes of stage1's start-up logic keep
their charge, because every pull-down that would empty them needs the
bias. 20 us into the off time at tt, near was at 0.66 V and hold at 0.28 V.
On the next ramp near held q and start low through their set devices
against the resets, so mainhold did not hold vo2 at VIN and the main pass
carried vout up with VIN.

**First fix, not kept.** Switches on hold in series with the set devices.
At slow_cold hold starts the second ramp at 0.38 V and coupling from VIN
lifts it to about 0.5 V, so the resets were too weak to flip a latch that
its keeper held clear (25 % of overshoot with 20 us off).

**Fix.** Each latch is set by the VIN ramp itself: q and start have 37 fF
to vin and mainhold and startb 37 fF to vss, so q and start rise with VIN
whatever charge the latch kept, and the keepers then hold them. The set
devices reach vss only through switches (xsetgate, xstartgate) on arm, a
copy of hold with its own 10 nA source, leak and 37 fF, which stays off
until the bias is alive and has pulled near and sat down. The switches are
not on hold itself: there their gates and wire slowed the first start-up
(0 to 14.2 % over 30 samples at fast_hot with no load capacitor). They sit
in a row of their own beside stage2's reference resistors.

**Figures.** ``signoff sim`` of the restart, startup and loadstep benches
(2026-12-24, extracted core):

- restart_overshoot at most 3.22 % (fast_hot, 1 ms off, 100 pF) and
  restart_settling at most 0.13 %;
- over 10 fixed-seed samples, restart_overshoot 0 to 1.96 % at slow_cold
  with 20 us off and 100 pF, and 2.44 to 4.63 % at fast_hot with 1 ms off
  and 100 pF;
- startup_overshoot at most 3.07 % (fast_hot), and 2.0 to 3.4 % over 30
  samples at fast_hot with no load capacitor, as before the fix (2.0 to
  3.6 %);
- load_step_undershoot with no load capacitor 510.3, 465.6 and 496.6 mV at
  slow_cold, tt and fast_hot (516.8, 466 and 497 mV before).

The new devices renumber the extracted netlist, so the fixed-seed samples
are a new draw. In the signoff run of 2026-12-24 load_step_settling_hot_low
missed in 3 of 10 samples (1.86 % at most), where the design before the fix
met it in its first 10 samples but missed in 4 of 20 (3.08 % at most), and
load_regulation_mismatch gave 33 of 100 samples over 5 mV at tt against 30
of 100 before the fix (``signoff sim`` of the loadstep and dcreg benches,
2026-12-24). Both stood in signoff/pending; load_step_settling_hot_low
has been met since the note Slow hand-over to the main pass at ff, 85 C,
1.5 V.

**Seen, not mended.** No row judges these. At fast_hot vout rises to
1.34 V while VIN falls from 3.0 V to 0 V in 10 us, with VIN near 1.5 V, as
it did before the fix: vo1 falls with VIN, and the sub pass keeps
conducting. At slow_cold with no load capacitor the second ramp lifts vout
to 0.93 V with VIN at 1.20 V before the latch of q resolves and mainhold
holds vo2 (0.41 V at VIN 0.85 V on the first ramp), and vout then falls to
0 V and rises at the loop's slew rate.

Start-up overshoot at -40 C and 3.0 V
-------------------------------------

**Failure.** At slow_cold, -40 C, VIN 3.0 V and 1 uA of load, vout
overshot by 8.56 % with no load capacitor and 8.68 % with 100 pF
(``signoff sim`` of the startup bench, 2026-12-24, extracted core of
commit ca378e6), against startup_overshoot's 5 %. No row held that crossing
at 1 uA; rows startup_overshoot_cold_high and startup_settling_cold_high
now do.

**Cause.** Two, from the waveforms and currents of copies of the extracted
deck. With 100 pF: when start cleared near 28 us, ldo_ffota's vref follower
had not come back from the ramp, where its cross device took the current
(followref 80 mV above its level, gateref still rising at about 0.2 V/us),
so the pull-down boost fired with fb at vref and pulled vo2 below the
standby level. With no load capacitor: stage2's return units, far above
their level while vo2 was held at VIN, took 25 uA from the hold and pulled
vo2 down at about 10 V/us when it let go; vout dipped through Cm and the
loop then overshot.

**Fix.** The boost is held off by boostoff, which xboostoffup keeps at VIN
through the start phase and xboostoffsink (I_B/2 into 37 fF) lets fall over
a few microseconds after it, so that the follower has settled. The return
units' drains reach vss through xretlim, about four units of nbias, so
vo2 comes down from VIN to the standby level at a capped current.

**First cut, not kept.** xretlim as ten units at L 4 um, 160 um2 of gate on
nbias: start-up overshoot at fast_hot, -40 C, 3.0 V rose to 3.85 % with no
load capacitor (3.40 % before the fix), 2.21 to 4.41 % over 10 samples. At
L 1 um and four units it is 3.51 %.

**Figures.** Signoff run of 2026-12-24 with the fix (extracted core):
startup_overshoot_cold_high 0.25 and 0.13 % at slow_cold (no load
capacitor, 100 pF) and 3.51 and 2.43 % at fast_hot; startup_settling_cold_high
at most 0.27 %. Over 10 fixed-seed samples (``signoff sim`` of the startup
bench, 2026-12-24) overshoot is at most 1.25 % at slow_cold and 1.00 to
4.30 % at fast_hot with no load capacitor (3.64 % at most with 100 pF), and
settling at most 0.29 %. At slow_cold vo2 comes down from VIN to the
standby level over about 16 us at the capped current, and vout is 0.25 %
low 50 us in and settled by 80 us. Without mismatch the step at ss, 85 C,
1.5 V gives 397.9 mV of undershoot and 0.84 % of settling, against
401.2 mV and 0.85 % before the fix (``signoff sim`` of the loadstep bench).

**Costs of the fix, no row judges them.** boostoff falls in about 5 us at
tt, 1.8 V, 8 us at slow_cold, 1.5 V and 18 us at slow_cold, -40 C, 3.0 V
after start clears, and for that time the OTA's pull-down boost is off. The
capped return brings vo2 down from VIN at about 27 mV/us at slow_cold,
1.5 V, so vo2 is still 0.12 V above its standby level when the step bench
steps the load 40 us after start clears, and after the release it takes
about 20 us to come within 25 mV of that level (waveforms of copies of the
datasheet's loadstep runs, 2026-12-24). The step rows are met with it, but
no bench steps the load within 20 us of a start-up or of a release.

**Seen, not mended.** No row judges it. At fast_hot, -40 C, 3.0 V vout
peaks at the end of the VIN ramp, held there by the release boost's
25 mV threshold, and then falls to 1.152 V (4 % low) about 15 us into the
start-up before the loop brings it back by 30 us, as before the fix.

Slow hand-over to the main pass at ff, 85 C, 1.5 V
--------------------------------------------------

**Failure.** The step from 1 uA to 10 mA into 100 pF at ff, bcs passives,
85 C and VIN 1.5 V came within 1 % of its 10 mA level only 10.6 us after the
edge started: 1.356 % at 10 us (``signoff sim`` of the loadstep bench,
2026-12-25, extracted core), against load_step_settling's 1 %. No row held
fast transistors at 85 C and 1.5 V; load_step_settling_fast_low now does.

**Cause.** From the currents into vo2 in a copy of the schematic deck with a
0 V source in series with each device on vo2 (1.21 % there). vo2 fell from
0.45 to 0.35 V over about 10 us while the sub pass, with vo1 at its floor,
carried 2.5 mA of the step; vout came back to 1.2 V only as the main pass
took over, and vo1 then rose from its floor too late to stop vout rising
18 mV above its level. Stage2's pull-down drew 1.2 uA from vo2 against its
own pull-up's 0.25 uA, but the feedforward OTA's linear pull-up and its twin
netted about 0.9 uA into vo2 for most of those 10 us: its standing current
follows the main pass replica, from nothing at light load to 1.7 uA
at 10 mA, and its DC twin, which returns that current, followed it through a
4.9 Mohm, 1 pF low-pass (rhigh of l 1500 um, which its comment gave as
4 Mohm), about 5 us behind.

**Fix.** The twin's resistor is cut to l 375 um, 1.2 Mohm at tt and 27 C
(ngspice operating point of the rhigh alone, 2026-12-25), so its low-pass
follows within about 1.2 us (corner near 130 kHz). The OTA still puts no DC
current into vo2. On the schematic l 750 um (2.4 Mohm) gave 0.17 % at ff,
85 C, 1.5 V but 0.86 % at ss, 85 C, 1.5 V, against 0.05 and 0.07 % at
l 375 um and 1.21 and 0.67 % at l 1500 um (``signoff sim`` of the loadstep
bench, 2026-12-25).

**Figures.** ``signoff run signoff/ldo.toml`` of 2026-12-25 with the fix,
extracted core: load_step_settling_fast_low 0.059 % with 355.9 mV of
undershoot, as before; load_step_settling_hot_low 0.027 to 0.48 % over its
10 fixed-seed samples at ss, 85 C, 1.5 V, where it was 0.35 to 3.48 % (4 of
10 over 1 %), so it is met; load_step_undershoot_hot_low 389.6 to 415.3 mV
(390.6 to 416.0 mV before, 6 of 10 over 400 mV both times);
phase_margin_mismatch 59.8 deg at least (45.9 before);
load_regulation_mismatch 0.79 to 9.31 mV (0.99 to 16.31 mV before, 6 of 20
over 5 mV both times), a change not traced to a device. Over 10 fixed-seed
samples on the schematic (``signoff sim`` with a configuration made for the
run and not kept, 2026-12-25) the step at ff, 85 C, 1.5 V settles to 0.005
to 0.39 %.

**Costs of the fix.** The main pass now takes the load sooner, which no row
fails on but which shows in three waveforms. startup_loaded_overshoot is
2.57 % at most (fast_hot, 100 pF), against 0.93 % at most before, and 3.22
to 3.66 % over 10 fixed-seed samples on the schematic with no load capacitor
(3.50 % without mismatch, 1.80 % before the fix), against 5 %: in the
schematic waveform, at the end of the VIN ramp the main pass carries 8.3 mA
where it carried 3.5 mA, vout rises to 1.242 V and then dips 1.3 % below its
level before it settles by about 20 us. At ff, 85 C, 1.5 V the step now
rises 32 mV above its 10 mA level 4 us after the edge (18 mV at 9 us before)
and dips 6 mV below it at 8 us, within 1 % from about 5.7 us (10.6 us
before). After the release there vout dips 39.8 mV below its level 2.5 us
after the edge starts (22.1 mV at 2.6 us before) and is within 1 % from
4.9 us (4.1 us before), inside the 10 us that load_release_settling leaves;
the currents of that release were not measured, and the likely reading is
that the faster twin stops holding vo2 down sooner, so the main pass turns
off harder. At the corners and crossings of the datasheet's loadstep runs of
2026-12-25 the dip after the release is 17 to 40 mV, and no row holds it
(waveforms of copies of the extracted loadstep deck and of those runs).
load_release_overshoot reads 364.4 mV at most (fast_hot, no load capacitor),
against 359 mV at most before.

Limit cycle of the two boosts after a step from no load
-------------------------------------------------------

**Failure.** In the signoff run of 2026-12-26 with the substrate ties of
LU.b, mismatch sample 1 of the quiescent bench at fast_hot (ff, bcs
passives, 85 C, 3.0 V, 100 pF) regulated at no load but, after the step
from 0 to 10 mA in 1 us, swung between 0 and 1.9 V at 5.1 MHz to the end of
the run, so the bench gave no figures (rerun here with samples 1 and 2).
In the 30 samples of the run that filed the fault it was the only one, and
that run found the die settling after a step from 1 uA, where the loadstep
bench starts; only the quiescent bench steps from no load over mismatch.

**Cause.** Copies of that sample's deck with the step at 60 us, in which the
gates of chosen devices were tied to their off rail so that each device kept
its draw. In each period fb rose about 300 mV above vref, and some 80 ns
later the OTA's pull-up boost (lift, then 36 times its excess) cut the main
pass from about 3 to 0.5 mA. vout fell to 0 V, the pull-down boost (20 times)
and Cc pulled vo2 and vo1 down, the two passes delivered about 15 mA, and
vout rose back to 1.85 V. vo1 stayed between 1.0 and 1.5 V through the
cycle, so the sub pass carried 5 to 10 mA and stage2 never handed the load
to the main pass. With the lift's output tied off, or the
pull-down boost's, the deck settled within about 3 us; so it did with the
lift at 27 or 18 times and with the pull-down boost at 15 or 10 times.

**Fix.** The lift's output device is halved, to 18 times the excess, near
the 20 times of the pull-down boost. The failing die's deck, with half of
the lift's fingers tied off, then gives 3 uV of ripple on the 10 mA plateau
and 0.146 uA of main pass idle. A sink that closed the lift while a replica
of the sub pass carried more than about 1.3 mA settled that die too, but
after four more rings of the two boosts, because the lift fires while the
sub pass current is briefly low; it was not kept. In ``signoff sim`` of
the loadstep bench on the schematic at tt, slow_cold and fast_hot the rows
moved by under 5 mV (release overshoot 361.8 against 362.4 mV at fast_hot
without a load capacitor), and load_release_settling reads 0.24 % at most
(0.11 % before). On the draws of the core before the change, the halved
boost moves each sample of load_step_undershoot_hot_low by at most 0.4 mV
(415.0 to 415.2 mV at worst) and of load_regulation_mismatch by under
0.01 mV (copies of those signoff decks).

**Status.** Held by the row no_load_step_ripple_mismatch. In the signoff run
of 2026-12-26 with the halved boost, a new draw since the relaid core
renumbers the extracted netlist, every one of the 30 samples at fast_hot
settles, with 0.6 to 65 uV of ripple against 5 mV, and main_pass_idle is
0.061 to 0.167 uA over its 20 runs. The 65 uV of sample 11 (5 uV at most in
the others) is the tail of a ring of the hand-over near 110 kHz, the sub and
main pass currents swinging against each other through stage2, which
decays over about 40 us: vout moves by 4.8 mV peak to peak from 11 to 21 us
after the edge and 2.4 mV from 21 to 40 us (waveform of a copy of that
sample's deck). load_step_settling, 1 % from 10 us after the edge, holds
it; no row judges the ring itself.
