# umbra-rail LDO regulator

An output-capacitor-less low-dropout regulator for the always-on domain of a
sensor-node chip on IHP SG13G2. It takes 1.5 to 3.0 V on VIN and delivers
1.2 V to sg13_lv logic, 0 to 10 mA into 0 to 100 pF, from -40 to 85 C, and
draws 1.57 uA without load at the typical corner. A 0.6 V reference comes
from outside. Every MOS device is sg13_hv.

The regulator is a multipath design. At light load the first stage drives a
small sub pass device directly, so the loop has two stages and a Miller
capacitance Cc, split between the sources of the two cascodes of stage1's
output branch (cc 1.75 pF, ccp 0.25 pF), sets its bandwidth. Above a
threshold current I_ON (639 uA at the typical corner) the second stage
turns on the large main pass device, and a class-AB feedforward OTA, biased
from replicas of the two pass devices, drives the main pass gate straight
from the feedback node on load edges. A second Miller capacitor Cm across the
main pass closes a local loop round it. Until fb first comes near vref, a start
latch in stage1 holds the OTA's pull-down boost off and pulls the main pass
gate down at a fixed 5 I_B, so that a start-up into a heavy load ramps
without relaxing between the boosts. On a load release, ldo_discharge
takes the excess charge off vout: a strong sink driven by stage1's release
detector, a bleed driven by the loop once the sub pass is off, and a clamp
kicked by a fast rise. A weak-inversion beta multiplier biases everything,
and the rhigh divider returns VOUT/2.

```
          ldo_bias -- nbias, pbias, ncascode, pcascode --> every block of ldo_core

 ldo_core              vo1
            +--------+-----+--------------------------> ldo_pass_sub -------+
 vref -->(+)|        |     |                                                 |
   fb -->(-)| stage1 |     +--> stage2 ----+ vo2                             |
            |        |     |               +--------> ldo_pass_main ---------+--> vout
            +--+---+-+     +--> ffota -----+          (outside ldo_core)     |
               |   |       (ffota also takes vref, fb, stage1's start)       |
               |   +-- release --> ldo_discharge (sinks on vout) ------------+
               +------ Cc (cc and ccp to vout), Cm (vo2 to vout) ------------+
   fb <------------------------------------- ldo_divider (rhigh, VOUT/2) <---+
```

## Results

Figures from `signoff run signoff/ldo.toml` of 2026-12-22 after the start
latch of stage1 was added (20 minutes on 8 cores), with ldo_core simulated
from the extraction of its drawn layout and ldo_bias, ldo_pass_main and
ldo_divider from their netlists. Corners: tt (1.8 V, 27 C), slow_cold (ss,
wcs passives, 1.5 V, -40 C) and fast_hot (ff, bcs passives, 3.0 V, 85 C).
Each cell gives the worst value over the row's conditions at that corner; a
row kept from a crossing runs on the corner with the same process and
passives, at the temperature and VIN it names.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| quiescent_current (uA, no load) | at most 3.5 | 1.57 | | | met |
| ground_current (uA, 10 mA), stretch | at most 20 | 8.79 | 7.44 | 12.73 | met |
| phase_margin (deg, 1 uA, 100 uA, 10 mA; 0, 100 pF) | at least 45 | 86.8 | 64.5 | 73.9 | met |
| phase_margin_transition (deg, 200 uA to 3 mA) | at least 45 | 90.3 | 90.9 | 89.6 | met |
| load_step_undershoot (mV, 1 uA to 10 mA in 1 us, 100 pF) | at most 400 | 353 | 353 | 349 | met |
| load_step_undershoot_stretch (mV) | at most 200 | 353 | 353 | 349 | stretch, missed |
| load_step_settling (%) | at most 1 | 0.12 | 0.031 | 0.22 | met |
| load_step_overshoot (mV; 0, 100 pF) | at most 200 | 206 | 115 | 238 | missed, out of reach (three attempts) |
| load_release_overshoot (mV; 0, 100 pF) | at most 400 | 307 | 222 | 343 | met |
| load_release_settling (%, 10 to 50 us after the edge) | at most 1 | 0.43 | 0.50 | 0.13 | met |
| load_regulation (mV, 1 uA to 10 mA) | at most 5 | 1.62 | 1.45 | 1.29 | met |
| output_voltage_typical (%) | at most 1 | 0.11 | | | met |
| output_voltage (%) | at most 2 | 0.11 | 0.062 | 0.11 | met |
| psr (dB, 10 kHz, 10 mA, VIN 1.8 and 3.0 V) | at least 30 | 45.9 | 48.3 | 46.2 | met |
| output_error (%, 3 sigma of 30 samples) | within 2 | -1.26 to 1.44 | | | met |
| startup_settling (%, from 50 us) | at most 2 | 0.019 | 0.047 | 0.0004 | met |
| startup_overshoot (%) | at most 5 | 0.001 | 0.15 | 3.13 | met |
| startup_loaded_settling (%, 120 ohm) | at most 2 | 0.0029 | 0.021 | 0.0002 | met |
| startup_loaded_overshoot (%, 120 ohm) | at most 5 | 0.11 | 0.11 | 1.28 | met |
| bias_startup (nA) | at least 10 | 40.5 | 21.0 | 78.9 | met |
| threshold_current (uA) | 200 to 1000 | 639 | 472 | 765 | met |
| threshold_current_mismatch (uA, 30 samples) | 200 to 1000 | 357 to 511 | 261 to 400 | 483 to 680 | met |
| startup_settling_2ma_mismatch (%, 30 samples) | at most 2 | 0.16 | 0.49 | 0.033 | met |
| cold_high_ripple (mV, -40 C, 3.0 V) | at most 1 | | 0.21 | 0.036 | met |
| load_step_undershoot_hot_low (mV, ss, 85 C, 1.5 V) | at most 400 | | 398 | | met, 0.4 % margin |
| load_step_undershoot_cold_high (mV, -40 C, 3.0 V) | at most 400 | | 341 | 309 | met |
| load_step_overshoot_cold_high (mV, -40 C, 3.0 V) | at most 200 | | 185 | 174 | met |
| load_release_overshoot_cold_high (mV, -40 C, 3.0 V) | at most 400 | | 275 | 254 | met |
| load_release_settling_cold_high (%, -40 C, 3.0 V) | at most 1 | | 0.78 | 0.30 | met |
| startup_loaded_overshoot_cold_high (%, -40 C, 3.0 V, 120 ohm) | at most 5 | | 0.19 | 0.37 | met |
| noise_model (dB) | at most 3 | | | | pending, no model yet |

The drawn core alone (`signoff run signoff/ldo_core.toml`, same day, same
layout): DRC clean, LVS matched, capacitance extracted; core_quiescent_current
1.04 uA at tt (at most 1.1 uA, the architecture's 0.4 + 0.4 + 0.3 uA), and as
a stretch row 0.56 and 1.93 uA at slow_cold and fast_hot (at most 1.5 uA). Its
area is 48727 um2 (189.9 um by 256.5 um), reported only; the planted layout
fault `dummy_gate_on_input` is caught by LVS. The crossings of the
specification's ranges are in doc/crossings.md, generated by `make crossings`.

`make crossings` of the same day, with the extracted core, met every row
at every crossing but one, stretch rows aside: load_step_overshoot with no load capacitor,
out of reach at the corners, also misses at sf (202.4 mV), fs (208.6 mV)
and tt with res bcs and cap wcs (212.8 mV), listed in `signoff/pending`.
The loaded start-up overshoots of 5.4 % (sf) and 6.5 % (tt with res wcs
and cap bcs) of the run before the start latch are 0.14 % at most, and
the step undershoot there is 377 mV (409.7 mV before).

Each run ends in SIGNOFF OPEN at best: every row that is not met stands in
`signoff/pending` with its figure and reason, together with the parts not
built yet (the model, its noise row and the model's planted fault). Only a
run that ends in SIGNOFF PASS is signed off. The planted fault
`bias_startup_dead` is caught by bias_startup at every corner.

## Commands

Run every bench at the typical corner and print the figures:

    make sim

Run what CI runs (the project's tests, `signoff run` on each configuration,
then the open items):

    make test

`make review` runs the block benches (stage1, ffota, stage2) on the
schematic and the loop bench at 10 mA at all three corners, for the figures
that the design review quotes. `make crossings` runs every bench once at
each crossing of the specification's ranges outside the three corners, with
the extracted core, and writes `doc/crossings.md` (about an hour on 8
cores; misses are recorded, not fatal).

Draw the control core into `build/gds/ldo_core.gds`, and its picture into
`doc/ldo_core_layout.png`:

    make layout
    make layout-png

`signoff run signoff/ldo_core.toml` then checks the drawn core alone (DRC,
LVS, extraction and its quiescent current).

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3,
a Python with KLayout's `klayout` module for the layout (`PYTHON_EXE`),
make and patch, and `signoff`, the sign-off command installed on the
machine. `signoff` runs the benches at every corner and over mismatch and
holds each figure to the locked rows in `signoff/ldo.limits.toml`. Only a
run that ends in SIGNOFF PASS is signed off.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block: ldo (top), ldo_bias, ldo_core, ldo_stage1, ldo_stage2, ldo_ffota, ldo_pass_sub, ldo_discharge, ldo_pass_main, ldo_divider |
| benches/ | ngspice decks, one per bench; the crossing corners (crossings.toml) and the generator of their record |
| signoff/ | the configuration, the copied lock and the open items |
| layout/ | the klayout.db script that draws ldo_core, and the script of its picture |
| tests/ | tests of the benches against circuits with known figures (cases/), and planted faults (faults/) |
| doc/ | the design review, the design notes, the crossing record (generated), the records of attempts on rows out of reach (attempts/), and the picture of the drawn core |

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | supply | 1.5 to 3.0 V |
| vout | output | 1.2 V, 0 to 10 mA, 0 to 100 pF |
| vref | input | 0.6 V reference, gate load only |
| vss | ground | |
