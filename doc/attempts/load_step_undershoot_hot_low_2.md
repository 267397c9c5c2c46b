# load_step_undershoot_hot_low, attempt 2: ccp 0.25 pF to 0.48 pF

These runs were made on the design that still had stage2's pull-down
boost, removed later the same day; it changed this row by under 1 mV.

Row: load_step_undershoot_hot_low (locked load_step_undershoot at ss, wcs
passives, 85 C, 1.5 V, 100 pF), on the extracted core.

Change: the capacitor from ccp to vout (X171 in the extracted ldo_core) from
13 um to 18 um a side, about 0.25 pF to 0.48 pF; nothing else.

Runs: as attempt 1, on copies of the same signoff sim decks, 2026-12-22.

Figures: 410.2 mV at ss, 85 C, 1.5 V (410.8 mV with the design of that day). At ss, -40 C,
3.0 V, 100 pF: 351.6 mV of undershoot, 208.3 mV of step overshoot, and a
release settling of 1.12 % (load_release_settling_cold_high, at most 1 %,
missed). A larger ccp also raised startup_overshoot at fast_hot in the
earlier sizing (Design notes, Closing the design over corners and crossings).

Why not kept: no gain on this row, and a miss on another.
