# load_step_overshoot, attempt 1: Cc split 1.0 pF on ccp and 1.0 pF on cc

Row: load_step_overshoot (project row), at most 200 mV above the settled
10 mA output after the 1 uA to 10 mA step with a 1 us edge, CL 0 and 100 pF.

Change: Cc split evenly between the PMOS cascode's source (ccp, 1.0 pF) and
the NMOS cascode's source (cc, 1.0 pF) in ldo_core.

Runs: `signoff sim` of the loadstep and startup benches at fast_hot on the
schematic, before 2026-12-22. The figures are those written then into the
row's out_of_reach list in signoff/ldo.toml; the run folders were not kept.

Figures: load_step_overshoot 70 mV at fast_hot with no load capacitor (met);
startup_overshoot 11.7 % (0 pF) and 12.1 % (100 pF) at fast_hot, against the
locked 5 %.

Why not kept: ccp sits one VSD below VIN, so its capacitor must follow the
0.3 V/us start-up ramp, about 0.3 uA at 1 pF, more than stage1 gives at
light load; vo1 lagged VIN by 0.45 to 0.6 V and the sub pass charged vout past
1.2 V. The locked start-up row outranks the project's overshoot row.
