# load_step_undershoot_stretch, attempt 2: standby and a doubled light-load tail

Row: load_step_undershoot_stretch (stretch, at most 200 mV for 1 uA to
10 mA in 1 us into 100 pF) at the three corners.

Change: attempt 1, and in ldo_stage1 a second tail source (1.75/4 um on
pbias, 0.7 of the tail) with the same current taken out of the load
replica's share, so that gm1 and the slew of vo1 nearly double below the
handover and the tail at 10 mA is unchanged; with the load replica's fold
copies matched (design notes, Load-dependent offset of stage1's load
replica).

Runs: `signoff sim signoff/ldo.toml loadstep quiescent startup --schematic
--samples 0` at the three corners, and `signoff sim signoff/ldo.toml
loadstep --corner slow_cold --schematic --samples 0` with and without the
second tail source, on 2026-12-23.

Figures: 359.1 to 366.0 mV at the corners; at ss, 85 C, 1.5 V 411.1 mV with
the second tail source and 400.6 mV without it; the 100 pF step at ss,
-40 C, 3.0 V stopped with 'timestep too small' with it.

Analysis: a larger tail at light load deepened the first dip instead of
shortening it. The second source was dropped.
