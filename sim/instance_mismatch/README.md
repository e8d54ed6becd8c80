# Per-instance mismatch study

This study measures the design value of commit e332fb8, whose input pair M1/M2 is drawn as four units of `sg13_hv_nmos` (W = 20 um, L = 0.6 um, ng = 4) a side, and whose load M3/M4 is drawn as two units of `sg13_hv_pmos` (W = 0.5 um, L = 6 um, ng = 1) a side. The schematic netlist holds each pair unit as one instance with four fingers, so a side has four instances. The extracted netlist holds one instance a finger, so a side has sixteen. The kit draws its length and width deviations once an instance, while its threshold and current-factor deviations scale with the root of each instance's area. This study measures what that does to the offset spread of both netlists, gives the per-instance terms for the sizer's offset model, and finds where the offset mean of each netlist comes from.

In short, the per-instance length draw is real and falls with the root of the instance count, but at L = 0.6 um it adds only 0.28 mV (schematic) or 0.14 mV (extracted) in quadrature to the 1.43 mV of the pair's area mismatch. Over 1000 seeds the cell's offset sigma is 1.508 mV on the schematic and 1.487 mV on the extracted netlist, 1.4 % apart, and the formula below predicts each within 0.4 %. Both netlists have the same systematic offset of +0.19 mV, and the layout parasitics move it by less than 2 uV.

## Running the study

You need `PDK_ROOT` and ngspice with the kit's OSDI models. The figures on this page are from the run

```
git show e332fb8:cells/comparator.spice > build/instance_mismatch_schematic.spice
NETLIST=build/instance_mismatch_schematic.spice EXTRACTED=build/instance_mismatch_extracted.spice sim/instance_mismatch/run.sh
```

`build/instance_mismatch_extracted.spice` is a copy of `cells.spice` from the folder `spec/offset/tt_3v3_27_vcm_0.9_sample_1` of a sign-off run of the same design value. Any offset run folder of a sign-off run holds the same extracted netlist. The configurations and the bias in `run.sh` belong to this design, so `run.sh` refuses a schematic netlist without the pair unit at 20/0.6 um with ng = 4 and the load unit at 0.5/6 um. The run takes about an hour on three cores, most of it in the 1601 bench runs on the extracted netlist.

| Variable | Default | Sets |
|---|---|---|
| `NETLIST` | `cells/comparator.spice` | the schematic netlist, which must hold the units above |
| `EXTRACTED` | none | an extracted netlist (without it the extracted runs, the parasitic runs and the wiring drops are left out) |
| `DECKS` | 20 | device-pair decks a configuration and set, seeds 1 to `DECKS` |
| `PAIRS` | 10 | pairs in each device-pair deck |
| `ALL_SEEDS` | 1000 | cell runs with every mismatch figure, seeds 1 to `ALL_SEEDS` |
| `CELL_SEEDS` | 200 | cell runs with one part of the mismatch, seeds 1 to `CELL_SEEDS` |
| `WORKERS` | 3 | runs at once, 1 to 3 |
| `BUILD_DIR` | `build/instance_mismatch` | the run folder, emptied first |
| `REPORT_ONLY` | 0 | 1 prints the tables again from the run folder without running ngspice |

Every ngspice run gets its own folder with the kit's `.spiceinit` and one thread. `run.sh` runs these stages in order and prints every table of this page at the end:

| Stage | Runs | Does |
|---|---|---|
| sensitivity | 8 | each configuration on `mos_tt`, with side b 3 nm longer, shorter, wider and narrower on every instance |
| device pairs | 648 | 20 decks of 10 pairs for each configuration and set on `mos_tt_mismatch`, and one deck with every spread off |
| cell Monte Carlo | 3202 | `benches/offset.sp` on each netlist, 1000 seeds with every figure and 200 seeds with one part |
| typical | 20 | the offset bench without mismatch on each netlist, on the extracted netlist with parasitics removed, and with M2 or M4 shifted by 3 nm on every instance |
| wiring | 1 | the offset bench on the extracted netlist, printing the mean voltage of the pair's and the load's terminals |

Every Monte Carlo run sets `.option seed=N` and uses the kit's mismatch sections at 27 C. The device pairs see only the hv MOS section. The cell runs take the header of signoff's own run decks (the low-voltage, hv MOS, resistor, capacitor and HBT mismatch sections and the typical diodes) at 3.3 V, vcm 0.9 V and ibias 200 nA.

To keep one part of the mismatch, the study sets every other spread to 1e-30. A spread of exactly zero must not be used, because ngspice then skips the draw and every later instance gets other deviates. With every spread at 1e-30 each device pair reads exactly 0 mV, and the cell reads exactly its typical offset, so the method adds nothing of its own.

When every spread is kept, `run.sh` writes a comment in place of the `.param` card. A bare `.param` card made about one schematic bench run in a hundred stop with "failed to parse .func" before the deck was read, while the same deck passed when run again. None of the 1000 such runs failed with the comment. Any failed run or missing figure stops the study.

## Kit mismatch figures

The hv MOS mismatch library of the kit (section `mos_tt_mismatch` of the hv MOS corner library) gives these spreads at one sigma:

| Figure | `sg13_hv_nmos` | `sg13_hv_pmos` | Drawn |
|---|---|---|---|
| delvto | 7 mV | 4.5 mV | once an instance, divided by the root of the instance's area in um2 |
| factuo | 0.5 % | 0.4 % | once an instance, divided by the root of the instance's area in um2 |
| w | 3 nm | 3 nm | once an instance, on the instance's whole width |
| l | 3 nm | 3 nm | once an instance |

The PSP model takes `w` as the width of all fingers together, so a width deviation of an ng = 4 instance is shared by its fingers. The width term therefore goes with the instance's width, not the finger's. The sensitivities below confirm this, because a 20 um instance moves 4.0 times less than a 5 um one.

## Bias

The configurations run at the pair's and the load's operating point at tt, 27 C and vcm 0.9 V from `jolly-pair size --explain design/comparator.toml` on that design value (tail 0.3223 V, d1 2.1326 V, ISS 1.3727 uA). The pair sits at VSB 0.322 V and VDS 1.810 V with 0.686 uA a side, the load at VSG = VSD = 1.167 V. A unit pair carries a quarter of the side current (a half for the load unit), so every configuration runs at the cell's current density.

| Configuration | Device | Instances a side | Instance W (um) | ng | L (um) | VGS (V) | gm/ID (1/V) | dVGS/dL (mV/nm) | dVGS/dW (mV/nm) |
|---|---|---|---|---|---|---|---|---|---|
| `n_unit_ng4_l0.6` | nmos | 1 | 20 | 4 | 0.6 | 0.5778 | 30.26 | 0.13057 | -0.00128 |
| `n_unit_ng1_l0.6` | nmos | 4 | 5 | 1 | 0.6 | 0.5778 | 30.26 | 0.13057 | -0.00517 |
| `n_unit_ng4_l2` | nmos | 1 | 20 | 4 | 2 | 0.6003 | 28.30 | 0.00623 | -0.00177 |
| `n_unit_ng1_l2` | nmos | 4 | 5 | 1 | 2 | 0.6003 | 28.30 | 0.00623 | -0.00707 |
| `n_side_schematic` | nmos | 4 | 20 | 4 | 0.6 | 0.5778 | 30.26 | 0.13057 | -0.00128 |
| `n_side_extracted` | nmos | 16 | 5 | 1 | 0.6 | 0.5778 | 30.26 | 0.13057 | -0.00517 |
| `p_unit_load` | pmos | 1 | 0.5 | 1 | 6 | 1.1674 (VSG) | 3.76 | 0.04600 | -0.44450 |
| `p_side_load` | pmos | 2 | 0.5 | 1 | 6 | 1.1674 (VSG) | 3.76 | 0.04583 | -0.44450 |

The sensitivities are those of a side with every instance shifted together. At L = 0.6 um the length sensitivity is 2.37 times the geometric 1/(L gm/ID) of 0.0551 mV/nm, because the threshold still rises with length there. At L = 2 um it is 0.35 times the geometric 0.0177 mV/nm, because the threshold falls slightly with length there. The length term therefore falls much faster than 1/L, by a factor of 21 from 0.6 um to 2 um.

## Device pairs

Each pair prints the difference of its sides' gate-source voltages at equal current. Sigma is taken over 200 pairs (seeds 1 to 20, ten pairs a deck), in mV.

| Configuration | Area part | Length part | Width part | All | Predicted all | Prediction error |
|---|---|---|---|---|---|---|
| `n_unit_ng4_l0.6` | 2.7706 | 0.5443 | 0.0053 | 2.7953 | 2.9117 | +4.2 % |
| `n_unit_ng1_l0.6` | 2.6668 | 0.2917 | 0.0109 | 2.6989 | 2.8719 | +6.4 % |
| `n_unit_ng4_l2` | 1.5198 | 0.0260 | 0.0072 | 1.5179 | 1.5660 | +3.2 % |
| `n_unit_ng1_l2` | 1.4602 | 0.0139 | 0.0149 | 1.4589 | 1.5659 | +7.3 % |
| `n_side_schematic` | 1.4850 | 0.2802 | 0.0029 | 1.5139 | 1.4559 | -3.8 % |
| `n_side_extracted` | 1.4295 | 0.1439 | 0.0053 | 1.4166 | 1.4360 | +1.4 % |
| `p_unit_load` | 3.7928 | 0.1948 | 1.8716 | 4.2438 | 4.2246 | -0.5 % |
| `p_side_load` | 2.5743 | 0.1334 | 1.3702 | 2.9605 | 2.9872 | +0.9 % |

The length part halves from one ng = 4 instance to four ng = 1 instances (0.544 to 0.292 mV at 0.6 um), so the kit draws the length once an instance as the earlier CMRR study found. The predicted length parts lie within -5.1 % to +3.1 % of the measured ones and the width parts within -5.3 % to +4.0 %. The error of the whole figure follows that of the area part (-3.8 % to +7.2 %), which is the sampling error of 200 pairs (about 5 % at one sigma). At L = 2 um both per-instance parts are below 0.03 mV.

The load unit has one finger, so the schematic and the extracted netlist draw it alike. At its size the per-instance width term is not small. A width deviation of 3 nm is 0.6 % of the 0.5 um instance, and it gives 1.37 mV of the load pair's 2.96 mV, about a fifth of the variance. The length term at L = 6 um is 0.13 mV.

## Formula

The input offset sigma in mV is

```
sigma^2 = (A_VT^2 + (A_beta / gmid_pair)^2) / (W L)
        + 2 (S_L sigma_L)^2 / n + 2 (S_W sigma_W)^2 / n
        + r^2 [ (A_VT,p^2 + (A_beta,p / gmid_load)^2) / (W_p L_p) + 2 (S_W,p sigma_W)^2 / n_p + 2 (S_L,p sigma_L)^2 / n_p ]
```

with A_beta over gm/ID taken in mV um (0.71 % um over 30.26 /V is 0.234 mV um) and the following terms:

| Term | Meaning | Value at the design |
|---|---|---|
| W L, W_p L_p | a side's gate area, pair and load | 48 um2, 6 um2 |
| A_VT, A_VT,p | root 2 times the kit's delvto spread | 9.90 mV um, 6.36 mV um |
| A_beta, A_beta,p | root 2 times the kit's factuo spread | 0.71 % um, 0.57 % um |
| n, n_p | instances a side | schematic 4 and extracted 16, load 2 on both |
| sigma_L, sigma_W | the kit's length and width spread | 3 nm each |
| S_L | k_L / (L gm/ID), with k_L = 2.37 at 0.6 um and 0.35 at 2 um | 0.1306 mV/nm |
| S_W | k_W / (W_i gm/ID), W_i the instance width, k_W = 0.78 | 0.00128 mV/nm (20 um), 0.00517 mV/nm (5 um) |
| S_W,p | k_W,p / (W_i,p gm/ID_load), k_W,p = 0.84 | 0.4445 mV/nm |
| S_L,p | the load's length sensitivity | 0.0458 mV/nm |
| r | gm/ID of the load over gm/ID of the pair | 3.76 / 30.26 = 0.124 |

Each term at the design, in mV of input offset, and the cell's offset sigma measured with the offset bench over seeds 1 to 1000:

| Term | Schematic (n = 4) | Extracted (n = 16) |
|---|---|---|
| pair area (A_VT, A_beta) | 1.429 | 1.429 |
| pair length | 0.277 | 0.139 |
| pair width | 0.003 | 0.006 |
| load area, referred | 0.332 | 0.332 |
| load width, referred | 0.166 | 0.166 |
| load length, referred | 0.017 | 0.017 |
| predicted sigma | 1.503 | 1.483 |
| measured sigma, 1000 seeds | 1.508 | 1.487 |
| prediction error | -0.4 % | -0.3 % |

The formula predicts the cell within 0.4 % on both netlists. Without the pair's length term the predicted sigma would be 1.477 mV on both, so that term adds 1.7 % on the schematic and 0.4 % on the extracted netlist. The load's width term adds 0.6 % on both. The formula also predicts the device pairs above within 7.3 %, inside their sampling error. With one part of the mismatch kept over 200 seeds, the cell gives:

| Part | Schematic measured (mV) | Extracted measured (mV) | Predicted (mV) |
|---|---|---|---|
| area (delvto and factuo of both devices) | 1.4002 | 1.5966 | 1.4673 |
| NMOS length | 0.2637 | 0.1207 | 0.2770, 0.1385 |
| PMOS width | 0.1686 | 0.1641 | 0.1659 |

The extracted NMOS length part reads 13 % under its prediction, which is 2.6 times the sampling error of 200 seeds. The in-cell runs show that the sensitivity itself carries over unchanged. With every M2 instance 3 nm longer and then shorter on the typical models, the offset moves 0.13005 mV/nm on the schematic and 0.13004 mV/nm on the extracted netlist, against 0.13057 mV/nm in the device pair. With every M4 instance 3 nm wider and then narrower it moves 0.0583 mV/nm on both, 5 % above the 0.0553 mV/nm that the gm/ID ratio predicts.

The sizer's offset model of commit e332fb8 holds the area terms only, with its fitted A_VT of 10.406 mV um, which is 5 % above the kit's delvto figure. It predicts 1.540 mV at tt, 2.1 % above the schematic's and 3.6 % above the extracted netlist's measured sigma. Two terms are missing from it: the pair's length term over the root of the instances a side, and the load's width term over the load's instance width (the fitted A_beta of the PMOS comes from square devices of 2 um and more, where a 3 nm width deviation is small). Because the sign-off measures the extracted netlist, n is the pair's fingers a side (16), as the sizer's CMRR model already counts.

## Schematic and extracted netlists

The offset sigma of the extracted netlist is 1.4 % below that of the schematic (1.487 against 1.508 mV over 1000 seeds), and the formula gives 1.3 %. A 200-sample estimate scatters much more than that. Each netlist's 1000 seeds, cut into blocks of 200, give:

| Seeds | Schematic sigma (mV) | Schematic mean (mV) | Extracted sigma (mV) | Extracted mean (mV) |
|---|---|---|---|---|
| 1 to 200 | 1.4310 | 0.1645 | 1.6135 | 0.1914 |
| 201 to 400 | 1.4900 | 0.2020 | 1.4830 | 0.2248 |
| 401 to 600 | 1.5206 | 0.1243 | 1.4668 | 0.1749 |
| 601 to 800 | 1.4221 | 0.2233 | 1.4242 | 0.1066 |
| 801 to 1000 | 1.6761 | 0.2236 | 1.4524 | 0.1079 |

The sigma of one netlist moves from 1.42 to 1.68 mV between blocks, so a difference of 9 to 11 % between two 200-sample runs does not show a difference between the netlists. The two netlists draw different deviates from the same seed, because they hold different instances in a different order, so their samples cannot be paired.

The length draw matters much more for the CMRR than for the offset, because it is the largest part of the offset's change with the common mode (see `sim/cmrr_study`). That is why the two netlists' CMRR figures differ far more than their offset sigmas.

## Offset mean

Without mismatch, both netlists have the same systematic offset at tt, 27 C and vcm 0.9 V, and the sizer predicts +0.193 mV:

| Netlist | Models | Offset (mV) |
|---|---|---|
| schematic | typical | 0.189741 |
| schematic | mismatch, every spread 1e-30 | 0.189741 |
| extracted | typical | 0.190928 |
| extracted | mismatch, every spread 1e-30 | 0.190928 |
| extracted, every resistor at 1 mOhm | typical | 0.189367 |
| extracted, every capacitor removed | typical | 0.190928 |
| extracted, both removed | typical | 0.189138 |
| extracted, tail resistors at 1 mOhm | typical | 0.190607 |
| extracted, d1 and o1 resistors at 1 mOhm | typical | 0.190271 |
| extracted, inp and inn resistors at 1 mOhm | typical | 0.190928 |
| extracted, vdd and vss resistors at 1 mOhm | typical | 0.190250 |
| extracted, bias and output resistors at 1 mOhm | typical | 0.190751 |

The extracted netlist reads 1.2 uV above the schematic. The wiring resistance adds 1.6 uV, of which the d1 and o1 wiring gives 0.66 uV, vdd and vss 0.68 uV and the tail 0.32 uV. The capacitors do not change a DC offset. The wiring of the two sides is nearly equal:

| Wiring | Drop (uV) | Drop over 0.686 uA (Ohm) |
|---|---|---|
| M1 sources to the MTC drains (tail) | 58.614 | 85.4 |
| M2 sources to the MTC drains (tail) | 58.870 | 85.8 |
| M3 drains to the M1 drains (d1) | 30.924 | 45.1 |
| M4 drains to the M2 drains (o1) | 30.436 | 44.3 |
| M3 sources less M4 sources (vdd) | -0.845 | |
| M1 sources less M2 sources | -0.256 | |

Each figure is the mean over the terminals of a group at the servo's operating point. The tail wiring also carries the other side's current on its shared parts, so its resistance is an effective figure.

Over 1000 seeds the mean offset is +0.188 mV on the schematic and +0.161 mV on the extracted netlist (0.048 and 0.047 mV of sampling error), and the blocks of 200 seeds lie between +0.107 and +0.225 mV. Neither netlist shows a mean beyond its systematic offset. The mean of +0.48 to +0.51 mV that a 200-sample run of another seed gave on the extracted netlist is not reproduced here. Neither the layout nor the per-instance draws produce it. The sample seeds of that run are not known to this study, so its samples were not run again.

## Limits

The study runs at tt, 27 C and vcm 0.9 V only. The factor k_L is measured at the pair's bias and length, and it changes with both, because it holds the slope of the threshold over length. Because the length term grows steeply as the length falls, a design with a shorter pair must be measured again with its own units and bias in `run.sh`. The device-pair figures and the 200-seed cell parts carry about 5 % of sampling error, the 1000-seed cell figures about 2.2 %.
