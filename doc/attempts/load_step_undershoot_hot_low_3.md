# load_step_undershoot_hot_low, attempt 3: Cm 1.0 pF to 1.5 pF

These runs were made on the design that still had stage2's pull-down
boost, removed later the same day; it changed this row by under 1 mV.

Row: load_step_undershoot_hot_low (locked load_step_undershoot at ss, wcs
passives, 85 C, 1.5 V, 100 pF), on the extracted core.

Change: the capacitor from vo2 to vout (X156 in the extracted ldo_core) from
26 um to 32 um a side, about 1.0 pF to 1.5 pF; nothing else.

Runs: as attempt 1, on copies of the same signoff sim decks, 2026-12-22.

Figures: 410.7 mV at ss, 85 C, 1.5 V (410.8 mV with the design of that day). At ss, -40 C,
3.0 V, 100 pF: 381.6 mV of undershoot, 199.5 mV of step overshoot, release
settling 0.98 %.

Analysis of the three: at 85 C and 1.5 V the first dip comes about 0.1 us
after the edge starts, with only about 1 mA of load, while vo1 falls from its
light-load level near 1.04 V (waveform of the design of that day). The 100 pF alone
loses about 0.5 V to a 1 mA/0.1 us ramp left unserved for 0.1 us, so the dip
is set by how soon vo1 moves, and only Cc on cc speeds that. The same Cc
deepens the undershoot at ss, -40 C, 3.0 V (attempt 1), where the sub pass is
strong and the loop rings. Cm does not reach the first dip (vo2 is still at
VIN then), and ccp trades against start-up and release settling. The row
stays printed as unmet with its figure in `signoff run signoff/ldo.toml` of
2026-12-22 after stage2's pull-down boost was removed, 401.9 mV.
