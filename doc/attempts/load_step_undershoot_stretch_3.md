# load_step_undershoot_stretch, attempt 3: standby with the core drawn

Row: load_step_undershoot_stretch (stretch, at most 200 mV for 1 uA to
10 mA in 1 us into 100 pF) at the three corners.

Change: attempt 1 with the matched replica copies of attempt 2 (without its
second tail source), with ldo_core redrawn (layout/ldo_core.py, DRC clean
and LVS matched) and simulated from its extraction.

Runs: `signoff run signoff/ldo.toml` of 2026-12-23 on that design.

Figures: 361.8 to 367.2 mV at the corners, 407.8 to 432.9 mV at ss, 85 C,
1.5 V over 10 samples, 431 to 528 mV with no load capacitor; it also missed
startup_overshoot (8.1 % at slow_cold) and load_release_settling (1.11 %),
so the standby was not kept.

Analysis: over the three attempts the undershoot stayed within 349 to
367 mV at the corners whatever vo2's start level and stage1's light-load
tail. The figures point to the first dip, which comes while the sub pass
alone carries the step and vo1 is pulled down through Cc; what sets its
depth was not traced to a device. A shorter dead time of vo2 does not reach
the 200 mV stretch, and more Cc was traded against the step overshoot at
-40 C, 3.0 V in attempt 1 of load_step_undershoot_hot_low. The row stays
printed as missed with its best figure.
