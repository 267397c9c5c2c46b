# load_step_undershoot_stretch, attempt 1: main pass at a standby current

Row: load_step_undershoot_stretch (stretch, at most 200 mV for 1 uA to
10 mA in 1 us into 100 pF) at the three corners.

Change: the main pass idles at a standby current below I_ON instead of
off, so that vo2 starts the step about a VSG of the main pass below VIN. A
standby diode of one main-pass finger at I_B/46 sets the level, a return
pull-down brings vo2 back to it, and every pull-up on vo2 is sourced
through sixteen main-pass fingers gated by vo2 (ldo_stage2 and ldo_ffota,
design notes, Handover to the main pass, first cut, not kept).

Runs: `signoff sim signoff/ldo.toml loadstep quiescent --samples 0
--schematic` at the three corners on 2026-12-23, with ldo_stage1 as it
was before.

Figures: 351.4 to 354.8 mV at the corners (349 to 353 mV before), 397.7 mV
at ss, 85 C, 1.5 V, and 459 to 495 mV with no load capacitor at tt and
fast_hot. main_pass_idle 0.139 uA at fast_hot; load_step_overshoot fell from
238 mV to 82 mV at fast_hot.

Analysis: the standby halves the swing that vo2 needs before the main pass
conducts, but the deepest point of the step did not move, so it is not set
by vo2's dead time alone. The first dip (0.85 V at every corner) comes
while the sub pass carries the load and vo1 is pulled down through Cc; it
was the same in every run of this issue.
