# load_step_undershoot_hot_low, attempt 1: cc 1.75 pF to 2.35 pF

These runs were made on the design that still had stage2's pull-down
boost, removed later the same day; it changed this row by under 1 mV.

Row: load_step_undershoot_hot_low, the locked load_step_undershoot (at most
400 mV for 1 uA to 10 mA in 1 us into 100 pF) at ss, wcs passives, 85 C,
1.5 V, on the extracted core.

Change: the capacitor from cc to vout (X189 in the extracted ldo_core)
from 34.5 um to 40 um a side, about 1.75 pF to 2.35 pF; nothing else.

Runs: ngspice on copies of the decks that `signoff sim signoff/ldo.toml
loadstep --corner slow_cold --at temp=85 --at cload=1e-10` and `--at temp=-40
--at vdd=3.0 --at cload=0,1e-10` (slow_cold and fast_hot) wrote on
2026-12-22, with that one device changed in the extracted netlist.

Figures: 399.3 mV at ss, 85 C, 1.5 V (410.8 mV with the design of that day). At ss, -40 C,
3.0 V, 100 pF the undershoot rose from 383.9 mV to 417.4 mV (the same locked
limit, missed there), the step overshoot from 217.1 mV to 243.5 mV, and the
release settling fell from 0.94 % to 0.68 %. At ff, -40 C, 3.0 V: 308.1 mV of
undershoot, 130.5 mV of step overshoot at 100 pF.

Why not kept: it moves the same locked limit from one crossing to the other.
