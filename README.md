# umbra-rail LDO regulator

An output-capacitor-less low-dropout regulator for the always-on domain of a
sensor-node chip on IHP SG13G2. It takes 1.5 to 3.0 V on VIN and delivers
1.2 V to sg13_lv logic, 0 to 10 mA into 0 to 100 pF, from -40 to 85 C, and
draws 1.24 uA without load at the typical corner. A 0.6 V reference comes
from outside. Every MOS device is sg13_hv.

The regulator is a multipath design. At light load the first stage drives a
small sub pass device directly, so the loop has two stages and a cascode
Miller capacitor Cc sets its bandwidth. Above a threshold current I_ON
(430 uA at the typical corner) a push-pull second stage turns on the large
main pass device, and a class-AB feedforward OTA drives the main pass gate
straight from the feedback node. A second Miller capacitor Cm across the
main pass closes a local loop round it. A weak-inversion beta multiplier
biases everything, and the rhigh divider returns VOUT/2.

```
                  ldo_bias -- nbias, pbias, ncascode, pcascode --> ldo_core
                                                                      |
 vref -->(+)+--------+ vo1 +--------+ vo2                             |
   fb -->(-)| stage1 +--+-->| stage2 +--+-----------> ldo_pass_main --+
            +---+----+  |  +--------+  |  Cm (vo2 to vout)          |
                |       +---------------------------> ldo_pass_sub --+-- vout
 vref, fb ----------------> ffota -----+                             |
                +--------- Cc (cc to vout) ----------------------------+
   fb <----------------------------- ldo_divider (rhigh, VOUT/2) <---+
```

## Results

Figures from `signoff run signoff/ldo.toml` of 2026-12-21, on the schematic
(nothing is drawn yet). Corners: tt (1.8 V, 27 C), slow_cold (ss, wcs
passives, 1.5 V, -40 C) and fast_hot (ff, bcs passives, 3.0 V, 85 C). Each
cell gives the worst value over the row's conditions at that corner.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| quiescent_current (uA, no load) | at most 3.5 | 1.24 | | | met |
| ground_current (uA, 10 mA), stretch | at most 20 | 4.85 | 5.17 | 5.95 | met |
| phase_margin (deg, 1 uA, 100 uA, 10 mA; 0, 100 pF) | at least 45 | 55.2 | 28.5 | 65.9 | pending |
| phase_margin_transition (deg, 200 uA to 3 mA) | at least 45 | 83.6 | 77.0 | 85.0 | met |
| load_step_undershoot (mV, 1 uA to 10 mA, 100 pF) | at most 400 | 378 | 438 | 388 | pending |
| load_step_undershoot_stretch (mV) | at most 200 | 378 | 438 | 388 | stretch, missed |
| load_step_settling (%) | at most 1 | 0.013 | 0.013 | 0.005 | met |
| load_release_overshoot (mV, 10 mA to 1 uA) | at most 400 | 302 | 300 | 564 | pending |
| load_regulation (mV, 1 uA to 10 mA) | at most 5 | 0.09 | 0.37 | 0.61 | met |
| output_voltage_typical (%) | at most 1 | 0.006 | | | met |
| output_voltage (%) | at most 2 | 0.006 | 0.021 | 0.049 | met |
| psr (dB, 10 kHz, 10 mA, VIN 1.8 and 3.0 V) | at least 30 | 58.6 | 61.4 | 59.0 | met |
| output_error (%, 3 sigma of 30 samples) | within 2 | -1.41 to 1.50 | | | met |
| startup_settling (%, from 50 us) | at most 2 | 0.00005 | 0.024 | 0.00001 | met |
| startup_overshoot (%) | at most 5 | 0 | 0.62 | 1.84 | met |
| bias_startup (nA) | at least 10 | 40.5 | 21.0 | 78.9 | met |
| threshold_current (uA) | 200 to 1000 | 429 | 243 | 854 | met |
| noise_model (dB) | at most 3 | | | | pending, no model yet |

The run ends in SIGNOFF OPEN: every row that is not met stands in
`signoff/pending` with its figure and reason, together with the parts not
built yet (the layout of ldo_core, the model and its datasheet, two planted
faults and the crossing runs). The planted fault `bias_startup_dead` is
caught by bias_startup at every corner.

## Commands

Run every bench at the typical corner and print the figures:

    make sim

Run what CI runs (the project's tests, `signoff run` on each configuration,
then the open items):

    make test

`make review` runs the block benches (ffota, stage2) and the loop bench at
10 mA at all three corners, for the figures that the design review quotes.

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
| spice/ | one subcircuit per block: ldo (top), ldo_bias, ldo_core, ldo_stage1, ldo_stage2, ldo_ffota, ldo_pass_sub, ldo_pass_main, ldo_divider |
| benches/ | ngspice decks, one per bench |
| signoff/ | the configuration, the copied lock and the open items |
| layout/ | the klayout.db script that draws ldo_core, and the script of its picture |
| tests/ | tests of the benches against circuits with known figures (cases/), and planted faults (faults/) |
| doc/ | the design review and the design notes |

## Ports

| Port | Direction | Description |
|---|---|---|
| vin | supply | 1.5 to 3.0 V |
| vout | output | 1.2 V, 0 to 10 mA, 0 to 100 pF |
| vref | input | 0.6 V reference, gate load only |
| vss | ground | |
