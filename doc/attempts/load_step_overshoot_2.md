# load_step_overshoot, attempt 2: 0.4 pF on ccp and 1.6 pF on cc

Row: load_step_overshoot (project row), at most 200 mV, CL 0 and 100 pF.

Change: ccp cut to 0.4 pF, cc raised to 1.6 pF (total Cc kept at 2 pF), with
the direct vo1 pull-up and the release pair of ldo_stage1 in place.

Runs: `signoff sim` of the loadstep and startup benches at fast_hot on the
schematic, before 2026-12-22. The figures are those written then into the
row's out_of_reach list in signoff/ldo.toml; the run folders were not kept.

Figures: load_step_overshoot 135 mV at fast_hot with no load capacitor (met
on the schematic); startup_overshoot 6.3 % at fast_hot, against the locked 5 %.

Why not kept: the start-up row still missed; the overshoot grows as ccp
shrinks, because ccp is what damps the ringing near 10 MHz after the main
pass gate moves.
