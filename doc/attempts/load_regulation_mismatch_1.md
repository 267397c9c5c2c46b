# load_regulation_mismatch, attempt 1: heavier fold copies of the load replica

Row: load_regulation_mismatch (project row), dcreg's loadreg_mv at most 5 mV
in every one of 10 fixed-seed mismatch samples at tt and fast_hot.

Change: each fold side of stage1 took the load replica's share through two
copies of 20.5/22.5 um (about 460 um2) in place of one 8/2 um device, and
the replica ran at four times a side's copy current into a 58/8 um diode,
so that repd still followed the load through the copies' gate load.

Runs: `signoff run signoff/ldo.toml` of 2026-12-23 on that change, extracted
core; the run folders were not kept.

Figures: load_regulation_mismatch 0.59 to 5.95 mV over its 20 runs (3 over
5 mV), output_error_heavy 1.19 %. load_step_overshoot rose to 284 mV at
fast_hot with no load capacitor (238 mV before), load_step_overshoot_cold_high
missed at 228 mV (met before at 185 mV), phase_margin_mismatch read 39.0 to
103.2 degrees, and one sample of the quiescent bench at ss, 85 C, 3.0 V
swung by 1.23 V at 10 mA.

Why not kept: rows that met before missed. The copies' gate load slowed
repd, and the replica's local loop (vo2, xrep, the copies, vo1, stage2)
oscillated in one sample.
