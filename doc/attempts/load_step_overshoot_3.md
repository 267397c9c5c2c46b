# load_step_overshoot, attempt 3: 0.25 pF on ccp and 1.75 pF on cc (kept)

Row: load_step_overshoot (project row), at most 200 mV, CL 0 and 100 pF.

Change: ccp 0.25 pF (xccp, 13 um), cc 1.75 pF (xcc, 34.5 um); this is the
design as built.

Runs: `signoff sim` of the loadstep and startup benches at fast_hot on the
schematic, and a `signoff run signoff/ldo.toml` with the extracted core,
before 2026-12-22 (figures as written then into the row's out_of_reach list;
the run folders were not kept), and the `signoff run` named below.

Figures: load_step_overshoot 145 mV on the schematic and 219 mV with the
extracted core at fast_hot with no load capacitor (missed by 19 mV);
startup_overshoot 4.0 % at fast_hot (met). With no ccp at all (2 pF on cc)
start-up gave 0.26 %, but the 100 pF step at fast_hot rang near 10 MHz for
about 1 us, 585 mV above the settled level. After stage2's pull-down boost
was removed, `signoff run signoff/ldo.toml` of 2026-12-22 gave 221 mV at
fast_hot with no load capacitor and startup_overshoot 3.4 % at fast_hot.

Analysis: the rise after the step is the ringing of the main pass loop after
vo2 has slewed; ccp is the only part of Cc that damps it, and ccp must follow
the VIN ramp at start-up from stage1's light-load current. Over the three
sizes the two rows trade against each other and no size meets both at
fast_hot on the extracted core. The row stays printed as unmet with its best
figure, 221 mV in that last run.
