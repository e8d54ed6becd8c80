# CMRR mismatch study

The worst-of-30 CMRR of the comparator is set by the length mismatch of the input pair M1/M2. The kit gives every instance its own length deviation, 3 nm at one sigma whatever the size of the device, and at the pair's length of 0.6 um that deviation changes how the threshold moves with VSB and VDS. When vcm rises from 0.9 V to 1.5 V the common source follows it by about 0.49 V, so the pair's VSB rises and its VDS falls by that much. If the two sides differ in length, the offset moves with vcm. The other mismatch of the kit (threshold, mobility and width) and the load, tail and second stage add little.

`run.sh` runs every experiment below and prints every table of this page. The figures here are from the run

```
EXTRACTED=build/signoff/comparator/spec/cmrr/tt_3v3_27_sample_16/cells.spice sim/cmrr_study/run.sh
```

on `cells/comparator.spice` of this tree, in `build/cmrr_study`. The extracted netlist is the one that signoff wrote for its sign-off run in `build/signoff/comparator`, whose CMRR figures are the measured ones of the prediction table.

## Running the study

You need `PDK_ROOT` and ngspice with the kit's OSDI models. Each ngspice run gets its own folder under the build folder and one thread, and at most three run at once.

| Variable | Default | Sets |
|---|---|---|
| `NETLIST` | `cells/comparator.spice` | the schematic netlist |
| `EXTRACTED` | none | an extracted netlist, whose by-parameter runs are added to the first tables |
| `SEEDS` | 30 | by-parameter runs take seeds 1 to `SEEDS` |
| `GROUP_SEEDS` | 60 | by-group runs take seeds 1 to `GROUP_SEEDS` |
| `WORKERS` | 3 | runs at once, 1 to 3 |
| `BUILD_DIR` | `build/cmrr_study` | the run folder, emptied first |

| Deck | Does |
|---|---|
| `cmrr.sp` | the servo method of the cmrr bench on the cell, printing the signed offset change from vcm 0.9 V to 1.5 V and the largest change of one 50 mV step |
| `pair_split.sp` | the input pair alone with one side longer, each side fed half the tail current at its own source, with the body or the drain optionally following the source so that VSB or VDS is held |

Every Monte Carlo run sets `.option seed=N` with N from 1, as signoff does for its sample N, and uses `mos_tt_mismatch` at 3.3 V and 27 C with ibias at 200 nA. A run's CMRR is 0.6 V over the magnitude of its offset change (the range figure), or 50 mV over its largest step (the step figure), as in the bench.

## Switching mismatch on

The kit draws four figures for each instance of `sg13_hv_nmos` and `sg13_hv_pmos`: delvto, factuo, w and l, with the spreads `sg13g2_hv_*_delvto_mm`, `_factuo_mm`, `_dw_mm` and `_dl_mm`. The length and width spreads are absolute (3 nm) and do not scale with area.

To keep one parameter, the study sets every other spread to 1e-30. A spread of zero must not be used, because ngspice then skips the draw and every later instance gets other deviates. With 1e-30 every instance keeps its own draws, so the parts of one seed add up to that seed's whole change.

To keep one device group, the study gives every other instance `mm_ok=0`. That skips their draws, so the kept group gets other deviates than in the full run and only the spreads compare. These runs take 60 seeds.

## Results

### By parameter

The systematic change (every spread at 1e-30) is +20.2 uV on both netlists, which alone would give 89.4 dB. The table gives the rms of each run's change about that value over seeds 1 to 30, and the worst CMRR of the 30 runs.

| Mismatch kept | Schematic rms (uV) | Extracted rms (uV) | Schematic worst range / step (dB) | Extracted worst range / step (dB) |
|---|---|---|---|---|
| all | 89.44 | 37.47 | 69.42 / 68.83 | 77.16 / 76.04 |
| NMOS l | 86.75 | 32.16 | 69.95 / 69.43 | 78.33 / 78.12 |
| NMOS delvto | 3.98 | 6.33 | 86.65 / 86.48 | 85.71 / 85.32 |
| NMOS factuo | 1.40 | 1.01 | 88.13 / 88.02 | 88.61 / 88.58 |
| NMOS w | 0.12 | 0.23 | 89.32 / 89.13 | 89.19 / 89.03 |
| PMOS delvto | 11.00 | 10.26 | 81.49 / 80.18 | 84.08 / 83.66 |
| PMOS factuo | 2.70 | 2.14 | 87.74 / 87.50 | 87.66 / 87.38 |
| PMOS w | 6.36 | 5.22 | 85.43 / 84.75 | 85.50 / 84.96 |
| PMOS l | 0.55 | 0.42 | 88.83 / 88.78 | 88.94 / 88.82 |

The extracted run with every spread reproduces signoff's figure of sample 16 at tt exactly (77.16 dB range, 76.04 dB step).

### Lowest seeds

On the extracted netlist the five seeds of lowest CMRR are, with each part of the change about the systematic value (the rest is the sum of the other seven parameters):

| Seed | All (uV) | NMOS l (uV) | Rest (uV) | Range CMRR (dB) |
|---|---|---|---|---|
| 16 | -103.5 | -81.6 | -17.1 | 77.16 |
| 22 | +56.2 | +41.1 | +24.8 | 77.90 |
| 27 | +51.5 | +52.4 | -9.3 | 78.44 |
| 18 | +33.8 | +37.7 | +0.9 | 80.89 |
| 28 | -66.5 | -50.4 | -5.3 | 82.26 |

On the schematic the lowest seeds are 5, 13, 26, 6 and 11 (69.4 to 72.8 dB), and NMOS l carries 86 % to 107 % of each.

### By device group

With one group's mismatch on, on the schematic, over seeds 1 to 60:

| Group | rms (uV) |
|---|---|
| pair (M1, M2) | 73.07 |
| load (M3, M4) | 11.15 |
| second stage (M5, M6) | 3.12 |
| tail (MB, MT, MTC) | 2.27 |
| cascode bias (MBN, MBC, MPB, MPC) | 0.10 |

### Mechanism in the pair

`pair_split.sp` makes side b 3 nm longer and then shorter on the typical models, at the pair's own bias from the tt operating point (0.686 uA a side, drain at 2.133 V, source from 0.322 V). The slope is the offset change over vcm 0.9 V to 1.5 V a nanometre of length difference.

| Mode | Slope (uV/nm) | Source step (V) |
|---|---|---|
| as in the cell | -33.35 | 0.488 |
| VSB held, only VDS moves | +21.07 | 0.592 |
| VDS held, only VSB moves | -51.19 | 0.494 |
| both held | 0.00 | 0.600 |

The body-effect part is the larger, and the VDS part (the pair's gds mismatch) cancels about a third of it. Scaled to the cell's source step of 0.488 V, the two parts (-50.6 and +17.4 uV/nm) add up to the cell's -33.35 uV/nm within 0.2 uV/nm.

### Corners

With all four units of M2 3 nm longer and then shorter in the cell on the typical models of each CI corner, the slope and the spread it gives with the kit's 3 nm an instance are:

| Corner | Slope (uV/nm) | sigma, 4 instances a side (uV) | sigma, 16 instances a side (uV) |
|---|---|---|---|
| tt | 36.30 | 77.0 | 38.5 |
| ss | 36.60 | 77.6 | 38.8 |
| ff | 32.42 | 68.8 | 34.4 |

The slope at ss and ff lies within 11 % of that at tt, so one draw gives nearly the same change at every corner, and seed 16 is the worst at each.

## Schematic and extracted netlists

The kit draws the length once an instance. `cells/comparator.spice` holds four instances of four fingers a side, while the extracted netlist holds sixteen one-finger instances a side, so the schematic's length spread is twice the extracted one. A schematic-level Monte Carlo of the CMRR therefore reads about 8 dB low (69.4 dB against 77.2 dB worst range figure). The sizer counts fingers, because signoff measures the extracted netlist.

## Fit and sizer

`make fit` now measures the figure as `a_cm_pair_ppm_um2` in `fit/mismatch.csv`. It runs 200 pairs of single 5 um fingers at each of L = 0.6, 0.85 and 1 um on `mos_tt_mismatch` at 27 C. Both devices of a pair share a source stepped from 0.3 V to 0.8 V, their drains sit at 2.1 V, and each gate voltage at 10 nA/um is read from a gate sweep. The figure is the spread of the change of the gate difference a volt of source step, in ppm, times L squared, fitted through the origin against 1/L^2.

| Device | 0.6 um (ppm) | 0.85 um (ppm) | 1 um (ppm) | Fit (ppm um2) |
|---|---|---|---|---|
| sg13_hv_nmos | 336.3 | 163.8 | 124.6 | 120.91 |
| sg13_hv_pmos | 243.5 | 57.8 | 29.6 | 73.93 |

The NMOS lengths lie within 3 % of the fit. The PMOS figure falls much faster than 1/L^2 (at 1 um it is 2.5 times below the fit), so the PMOS column must not be used for a PMOS pair. The sizer uses only the NMOS figure.

The sizer's CMRR takes, in place of the former pair term (the current-factor figure standing in for the gds mismatch), 2.4 times the fitted spread at the pair's length, over the root of the fingers a side, times the share of vcm that reaches the common source (gm/(gm + gmb + gds), about 0.82). `make size` keeps the same design, and its worst-of-30 predictions now lie within 1.3 dB of the measured worst sample, on the pessimistic side:

| Corner | Predicted before (dB) | Predicted now (dB) | Measured (dB) |
|---|---|---|---|
| tt_3v3_27 | 85.48 | 75.29 | 76.04 |
| ss_2v7_m40 | 84.52 | 74.96 | 76.22 |
| ff_3v6_125 | 85.22 | 75.30 | 76.44 |

Predicted before is the former model's figure. The measured figure is the lower of the range and step figures of the worst sample (seed 16 at every corner), from `build/signoff/comparator/spec/values.csv`. The step figure is 1 to 1.5 dB below the range figure, and the sizer predicts the range figure's mean slope, so part of its pessimism is spent on the step.

## Limits

The fit's figure is taken at tt and 27 C and applied at every corner, where the cell's slope differs by up to 11 %. The figure is taken at 10 nA/um with the source stepped by 0.5 V, while the pair of the kept design runs at 8.6 nA/um and its source moves by 0.49 V. Each 30-seed rms here carries about 13 % of sampling error.
