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
