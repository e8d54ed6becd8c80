# jolly-pair

jolly-pair sizes, draws and signs off the differential comparator of a brown-out detector on IHP SG13G2, built from the 3.3 V devices `sg13_hv_nmos` and `sg13_hv_pmos`, and the brown-out monitor built around it with an `rhigh` divider. Each design is a typed Rust value (`design/comparator.toml`, `design/monitor.toml`). The tool writes the comparator's ngspice netlist, its GDS (through gds21) and its LEF (through lef21), and the monitor's xschem schematic, from those values, and the installed command `signoff` judges the result.

## Main job

```
make signoff
```

This builds the tool, writes the views from the design values and runs `signoff run` on `signoff/comparator.toml` and then on `signoff/monitor.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which holds every row, view and fault that is not built or not met yet. The monitor has no layout in this release, so its run ends `SIGNOFF OPEN` at best: each row's layout item stands in `signoff/pending` until the monitor is laid out.

## Tests

```
make test
```

On a fresh clone `make test` first builds the tool and fits the devices into `build/fit/` (about a minute on 8 cores), because the sizer's tests read the fitted tables. A second run reuses them. The Rust tests include the Icarus testbench of the Verilog model, run on a model written from the files of one sign-off run in `tests/fixtures/comparator_run/`. After `make report` you check the written model against the run itself with:

```
make verilog-test
```

CI runs `.ci/run`, which installs what it uses, runs the tests, rebuilds the fits, the designs and every view from source and compares them with the committed copies, runs the layout checks, runs the comparator's and the monitor's whole sign-offs at the same time (the comparator's with `-j` at twice the core count, so that each of its faults gets two run slots, and the monitor's at a lower priority), writes both reports, runs the Verilog test and prints `signoff/pending`.

## What you need

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: kit DRC, LVS, extraction, the LEF check and the benches over corners and mismatch |
| Rust (cargo) | the `jolly-pair` tool |
| ngspice 45 with the kit's OSDI models | every bench |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the testbench of the Verilog model |
| Verilator 5 | a lint of the Verilog model in `make test` |
| OpenROAD | reads the LEF view with the kit's technology LEF in `make test` |
| xschem 3.4 | netlists the monitor's schematic into `cells/monitor.spice` with the kit's `xschemrc`, and `tests/cases/comparator_symbol_test.sch` with the comparator's symbol in `make test` |
| KLayout 0.30, Magic 8.3, Netgen 1.5 | run by `signoff` |
| the IHP SG13G2 PDK under `$PDK_ROOT` | models and rule decks |

LVS belongs to `signoff`: Magic extracts the flattened GDS and Netgen compares it with `cells/comparator.spice`. DRC runs the kit's KLayout decks (`ihp-sg13g2.drc` and `sg13g2_maximal.drc`). The project runs no KLayout LVS of its own.

## Layout of the repository

| Path | Contents |
|---|---|
| `src/` | the tool: the comparator's design value, sizer, report and datasheet in `src/comparator/`, and the shared device fitting, netlist and xschem symbol writers, MOS drawer, placement and routing, GDS and LEF writers |
| `src/monitor/` | the monitor's design value, sizer and schematic writer |
| `design/comparator.toml` | the design value, written by `make size` |
| `design/prediction.csv` | the sizer's predicted figures of that design at every corner |
| `design/monitor.toml`, `design/monitor_prediction.csv` | the monitor's design value and predictions, written by `make monitor-size` |
| `cells/monitor.sch`, `cells/monitor.spice` | the monitor's xschem schematic, written by the tool, and its netlist, written by xschem (`make monitor-views`) |
| `cells/monitor.sym` | the monitor's xschem symbol, written by `make monitor-views` from its ports; xschem descends into `cells/monitor.sch` beside it |
| `cells/comparator.spice` | the netlist, written by `make views` |
| `cells/comparator.sym` | the xschem symbol, written by `make views` from the design's cell name and ports, its pins in the `.subckt` order; its `spice_sym_def` makes xschem write `.include comparator.spice` in place of an empty subcircuit, so the monitor's netlist pulls in the comparator's own netlist |
| `cells/comparator.v` | the behavioural Verilog model, written by `make report`: each edge of out follows inp - inn after the worst measured delay of that edge, as a transport delay, so that every input pulse reaches out |
| `cells/comparator_op.inc` | the replicas of MT, MTC and M6 that the `op` bench biases, written by `make views` |
| `lef/comparator.lef` | the LEF view, written by `make views` and compared with the rebuilt one by `signoff`; the writer drops the semicolon that lef21 3.0.0-pre.2 puts after `MACRO comparator`, which OpenROAD refuses |
| `benches/` | ngspice testbenches that `signoff` runs on the comparator's extracted netlist, and the pulse bench's post script `pulse_model.sh` with its Icarus testbench `pulse_model_tb.v`, which replay the bench's input on the Verilog model |
| `benches/monitor/` | the monitor's testbenches, run on its schematic netlist |
| `tests/faults/` | the planted faults, each a patch that a fault run applies to a copy: of the comparator's design value, of its layout source, or of the monitor's schematic |
| `fit/` | the fitted device summary and pair mismatch coefficients, the `rhigh` sheet resistance and mismatch, and the switch's on-resistance, written by `make fit` |
| `signoff/` | the sign-off configurations, the locked specifications and the pending list |
| `sim/hand_sizing/` | the decks behind the hand-calculated first sizes |
| `sim/tail_window/` | `run.sh` prints the MT and MTC margins above saturation of `cells/comparator.spice` at every corner and crossing, at vcm 0.9 and 1.5 V and ibias 150, 200 and 250 nA (schematic level, not part of CI) |
| `sim/delay_calibration/` | `run.py` measures the o1 levels and both delays of an extracted netlist at the CI corners, for `make delay-levels` and the delay calibration |
| `sim/instance_mismatch/` | `run.sh` measures the kit's per-instance length and width mismatch on device pairs and on both netlists of the comparator (not part of CI) |
| `sim/cmrr_study/` | `run.sh` prints which of the kit's mismatch figures moves the offset with the common mode, by parameter, by device group and at each CI corner (schematic level, with an extracted netlist as an option, not part of CI) |
| `doc/` | the hand sizing note, the design review table, the fault runs, the Monte Carlo, crossing and ibias-range reports, the mismatch model against both netlists (`doc/mismatch_model.md`), the datasheet (`doc/datasheet.md`, written by `make report`), and the monitor's prediction table, datasheet, crossing study and 500-sample report (`doc/monitor_*.md`) |
| `tests/verilog/` | the Icarus testbench of the Verilog model, run by `scripts/verilog_test.sh` |

## Make targets

| Target | Does |
|---|---|
| `size` | searches the sizing grid with the fitted tables and writes `design/comparator.toml` and `design/prediction.csv` (fits the devices first when `build/fit/` holds no finished fit) |
| `hand` | writes the hand-calculated first design, its netlist and its symbol to `build/hand/`, for comparison |
| `views` | writes the netlist, the xschem symbol `cells/comparator.sym`, `build/gds/comparator.gds` and `build/lef/comparator.lef` from the design value; it never runs fitting and never reads sign-off output |
| `calibration` | rebuilds the delay calibration `fit/delay_calibration.csv` from `fit/delay_levels.csv` and `fit/delay_calibration_design.toml` |
| `delay-levels` | after `make signoff`, measures the o1 levels of the run's extraction into `build/delay_calibration/levels.csv` |
| `fit` | sweeps both hv devices at every corner and at -40, 27 and 125 C, writes the gm/ID tables to `build/fit/` and the summaries to `fit/`, fits `rhigh` and the switch's on-resistance into `fit/rhigh.csv`, `fit/rhigh_mismatch.csv` and `fit/switch.csv`, and always fits again |
| `signoff` | `make views monitor-views`, then the whole sign-off of both blocks |
| `signoff-comparator` | `make views`, then `signoff run signoff/comparator.toml` |
| `signoff-monitor` | `make monitor-views`, then `signoff run signoff/monitor.toml` |
| `monitor-size` | sizes the monitor from `signoff/monitor.limits.toml`, the committed fits and `design/prediction.csv`, and writes `design/monitor.toml` and `design/monitor_prediction.csv` |
| `monitor-views` | writes `cells/monitor.sch` from the design value, then `make monitor-netlist` |
| `monitor-netlist` | netlists `cells/monitor.sch` with xschem and the kit's `xschemrc` into `cells/monitor.spice` (`scripts/monitor_netlist.sh`) |
| `monitor-report` | after `make signoff-monitor`, writes `doc/monitor_prediction.md` with each monitor prediction beside the measured figure, and the monitor's datasheet `doc/monitor_datasheet.md`, from the monitor's run |
| `monitor-crossings` | every monitor bench at the eight crossings of `signoff/monitor_crossings.toml` (ss with bcs and ff with wcs, sf and fs, each at -40 C and 125 C) through `signoff sim`, and `doc/monitor_crossings.md` (not part of CI) |
| `monitor-mc500` | the slow bench with 500 samples at each CI corner through `signoff sim`, and `doc/monitor_mc500.md` (not part of CI) |
| `report` | after `make signoff`, writes `doc/prediction.md` with each prediction beside the measured figure from the run's `values.csv`, and the datasheet `doc/datasheet.md` and the Verilog model `cells/comparator.v` with signoff's own figures and verdicts from its `report.json`, puts each planted fault's predicted figure beside the fault run's, and fails on a gain prediction more than 3 dB off or a worst delay more than 5% off that `signoff/pending` does not list |
| `verilog-test` | after `make report`, runs the Icarus testbench on `cells/comparator.v` with the worst delay of each edge that the script finds in the run's `values.csv` (rows `rise_delay` and `fall_delay`, whose worse must be the `delay` row's worst), a second reading of the figures that the model took from `report.json`. The testbench checks both edges of a step, a short positive and a short negative pulse, a pulse of one time step, power loss and unknown inputs |
| `mc500` | the offset and CMRR benches with 500 samples through `signoff sim`, and `doc/mc500.md` (not part of CI) |
| `crossings` | every binding bench at the nine crossings of `signoff/crossings.toml` (sf and fs at 2.7 V and 3.6 V, -40 C and 125 C, and ff at 2.7 V and 125 C) through `signoff sim`, and `doc/crossings.md` (not part of CI) |
| `ibias-ends` | the gain, CMRR and offset benches at each CI corner with ibias at 150 nA and 250 nA (`signoff/ibias_ends.toml`) through `signoff sim`, and `doc/ibias_ends.md` (not part of CI) |
| `check-layout` | `make views`, then the project's own layout checks on `build/gds/comparator.gds` |
| `test` | the Rust tests and the layout checks' own tests (fits the devices first when `build/fit/` holds no finished fit) |
| `lock` | `signoff lock`, which compares the locked files with their copies here |

## Sizing

`make size` searches a grid of pair widths and lengths, load lengths, second-stage lengths, tail and sink mirror counts (from 2 to 12 units of half the reference current each) and cascode-bias choices. The cascode-bias branches take ibias/8 or ibias/16 each through their own long devices, so together they take at most a quarter of ibias. M5 gets its own unit, sized so that its current density matches the load's at the typical corner. For each grid point the sizer solves the balanced operating point from the fitted gm/ID tables (units with fingers under 1.6 um read the tables swept at 0.5 um), and predicts the gain, the worst-of-30 CMRR, the offset, the supply current, both delays and the tail margins at every CI corner, and the delays and tail margins at every crossing. A design is kept only when it meets every binding row with margin and each circuit fault is predicted to fail its row by the same margin:

| Row | Kept when | Its fault must give |
|---|---|---|
| gain | 3 dB above the limit | |
| CMRR | 3 dB above the limit | plain tail at least 3 dB under the limit |
| offset | mean plus 3 sigma within 80% of the limit | narrowed load at least 12.5 mV |
| delay | within 90% of the limit, both edges, at every CI corner and crossing | halved sink at least 5.56 us |
| tail | MT and MTC each 25 mV above saturation and 50 mV together, at every CI corner and crossing, at both ends of the common-mode range | |
| supply, area | within the limit | |

The search first screens each grid point's falling delay at the hottest corner with one cascode-bias choice, then tries the rest in order of nominal current and stops at the first current level that holds a design. Of the kept designs it picks the lowest predicted supply current (in steps of 50 nA, about the model's error), then the smallest layout area. The same inputs always give the same design.

### Delay model

The delay of each edge is a first-stage term (o1 slewed by ISS tanh(10 mV gm/ID / 2)) and a second-stage term (the load slewed by the sink, or by twice the sink on the rising edge). Only the first-stage term is calibrated, from one extracted design: `fit/delay_calibration_design.toml` (the design of a3931a9) and the o1 levels that `sim/delay_calibration/run.py` measured on its extraction (`fit/delay_levels.csv`). The calibration holds the extracted o1 wiring capacitance, the start and end of the o1 swing on each edge at vcm 0.9 and 1.5 V relative to the model's own common source and balanced o1, and a scale on the o1 capacitance, each averaged over the three CI corners. `make calibration` rebuilds `fit/delay_calibration.csv` from the two committed inputs, and CI checks that it does. To calibrate from a newer design, run `make signoff` and `make delay-levels`, then copy its levels and design value into `fit/`.

## Benches

Every bench is a plain ngspice deck that `signoff` runs on the extracted netlist at each corner, with the row's conditions in `{vdd}`, `{vcm}`, `{ibias}` and `{cload}`.

| Bench | Prints | Method |
|---|---|---|
| `supply` | `supply_ua` | current out of the vdd source, which also feeds ibias, with out high |
| `gain` | `gain_db` | servo holds out at vdd/2, is then frozen, and an AC analysis at 1 Hz drives inp and inn in antiphase |
| `cmrr` | `cmrr_db` twice | servo offset at every 50 mV from 0.9 V to 1.5 V; 0.6 V over the change across the range, and the worst 50 mV step |
| `offset` | `offset_mv` | v(inp) - v(inn) at the servo's operating point, with its sign |
| `delay` | `delay_us` twice, `rise_us`, `fall_us` | inp steps from 100 mV below inn to 10 mV above it and back with 1 ns edges; delay to out crossing vdd/2. The project's rows `rise_delay` and `fall_delay` judge each edge under the `delay` row's conditions and share its runs, so the Verilog model can take each edge's worst figure |
| `psrr` | `psrr_db` | servo offset at vdd and at vdd - 0.1 V |
| `op` | `mt_margin_mv`, `mtc_margin_mv`, `m6_margin_mv` | the offset bench's servo holds out at vdd/2, and each margin is the device's VDS on the extracted netlist minus the vdss of a bench-only replica of its unit biased at the same VGS, VDS and VSB (`cells/comparator_op.inc`, written by `make views`) |
| `pulse` | `offset_mv`, `out_edges`, `model_edges`, and with all five edges `high_start_us`, `high_end_us`, `low_start_us`, `low_end_us` | at tt only: a servo on inp finds the trip point (no figure unless out settles within 1 mV of vdd/2), then inp - inn steps from 10 mV below it to 100 mV above it for 1 us, back, to 10 mV above it and to 100 mV below it for 2 us, with 10 ns edges, each input through 10 kohm. `out_edges` counts the crossings of out through vdd/2, and each timed edge runs from the input crossing its trip point to out crossing vdd/2. `benches/pulse_model.sh` then replays the same input, less the offset, on `cells/comparator.v` in Icarus (`benches/pulse_model_tb.v`) and prints the model's edges as `model_edges` |

The servo is a bench-only error amplifier that drives inn through a large inductor. Its gain is swept up from 1e-2 to 1e4 in a DC sweep so that each point starts from a converged one, and a servo bench prints its figure only when out is within 1 mV of vdd/2.

## Own layout checks

`signoff` runs the kit's DRC and LVS. Three checks of the project's own, in KLayout Python under `rules/`, run with `make check-layout`:

| Script | Checks |
|---|---|
| `rules/guard_ring.py` | every device of the input pair (traced from the `inp` and `inn` labels down to the gates) sits in a closed, contacted p+ tap ring, and every load device in a closed, contacted n+ ring in NWell |
| `rules/latchup.py` | LU.b: every part of N+ Activ outside NWell lies within 20 um of a p+ substrate tie, which is p+ Activ outside NWell with a contact under Metal1 |
| `rules/wide_metal.py` | the space beside a wide line on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), between two shapes and inside one merged polygon (a notch) |

Each prints what it found and the worst figure, and exits non-zero on a violation or on a missing or unreadable GDS. Where a script reads a rule more strictly than the kit's deck, its comment says so. LU.b counts every part of a shape and only ties with a contact under Metal1. The wide-metal check also measures a notch inside one polygon and the space between two wide lines, which the kit's deck passes (`rules/tests/test_kit_deck.py` lists both as known differences).

## The monitor

The monitor drives ok high while vdd is above its threshold. An `rhigh` divider of three series strings of one unit (R_top from vdd to the tap, R_mid from the tap to the node `low`, R_low from `low` to vss) feeds the tap to the comparator's inp, and vref drives inn. The comparator's out drives the first inverter, whose output `okb` drives the hysteresis switch (an hv NMOS from `low` to vss) and the second inverter, whose output is ok. While ok is high the switch is off, and the falling threshold is vref (R_top + R_mid + R_low) / (R_mid + R_low). While ok is low the switch shorts R_low, and the rising threshold is vref (R_top + R_mid) / R_mid.

| Pin | Function |
|---|---|
| vdd, vss | monitored supply and ground |
| vref | reference, 1.2 V nominal |
| ibias | reference current for the comparator, sunk by the block |
| ok | high while vdd is above the threshold |

### Sizing the monitor

`make monitor-size` picks the smallest whole counts whose thresholds land on the centres of the two threshold rows at vref (51, 34 and 2 units give 2.90 V and 3.00 V exactly at 1.2 V). The divider's current is budgeted from the supply stretch row with 10% margin, less the comparator's predicted supply scaled to the monitor's ibias, at 3.6 V, 125 C and the bcs resistor corner, where the divider draws most. That sets the unit's resistance. The unit's width is the narrowest of 0.5, 0.75, 1, 1.5, 2, 3, 4 and 6 um whose threshold spread (the comparator's predicted offset sigma times the tap ratio, with the divider's mismatch from the fitted `rhigh` coefficient, three sigma) fits within 90% of the falling-threshold stretch band, less the shift of the comparator's mean offset. The switch is the narrowest device at L = 0.45 um that moves the rising threshold by at most 1 mV at every MOS corner, resistor corner and temperature, with its gate at 3.0 V. The drift is predicted as the tap ratio times the spread of the comparator's predicted mean offset over -40, 27 and 125 C, because the divider's matched units keep its ratio at every temperature. The sizer also estimates the time that the bench's mirror takes to charge the gates on the ibias node (their area from the comparator's design value, their capacitance per area fitted into `fit/gate_cap.csv`) to the comparator's settled bias. That estimate is no bound on the fast rise, because the start-up of vcasc exceeds it, and it sizes nothing. The second inverter drives the 1 pF load through vdd/2 within 1% of the fast-ramp rows, and the first inverter, which drives two gates only, is drawn at the least width.

The tool writes the schematic `cells/monitor.sch` from the design value with the kit's `rhigh`, `sg13_hv_nmos` and `sg13_hv_pmos` symbols and the comparator's own symbol, and xschem netlists it into `cells/monitor.spice`. The monitor's benches simulate the comparator's schematic netlist `cells/comparator.spice`, which is the netlist that the comparator's LVS compares with its layout and which `.include comparator.spice` in the monitor's netlist pulls in. They do not simulate the comparator's extraction, which is not committed.

### Benches and configurations

| Bench | Prints | Method |
|---|---|---|
| `monitor/slow` | `rising_v`, `falling_v`, `hysteresis_mv`, `edges` | vdd rises from 0 V to 3.6 V at 1 V/ms, holds 0.5 ms, falls to 2.7 V at 1 V/ms and holds 0.5 ms, with vref at 1.2 V. Each threshold is vdd where ok crosses the instantaneous vdd/2, interpolated: the rising one at the first crossing after vdd passes 1 V, the falling one at the first crossing after vdd has peaked. `edges` counts every crossing while vdd is above 1 V. A crossing that is not found prints no figure. |
| `monitor/temperature` | `falling_m40_v`, `falling_27_v`, `falling_85_v`, `falling_125_v`, `drift_mv` | one run loops over -40, 27, 85 and 125 C; each pass raises vdd to 3.6 V at 10 V/ms, holds 0.2 ms and lowers it at the locked 1 V/ms to 2.7 V, and reads the falling threshold as the slow bench does. `drift_mv` is the greatest minus the least threshold and is printed only when all four exist. At tt and 27 C its threshold equals the slow bench's within 2 mV (`tests/monitor_temperature.rs`). |
| `monitor/fast` | `rising_us`, `falling_us`, `edges` | vdd rises from 0 V to 3.6 V at 1 V/us, holds 50 us, falls to 2.7 V at 1 V/us and holds 50 us, with a 2 ns step. `rising_us` runs from vdd rising through 3.00 V until ok is above vdd/2, `falling_us` from vdd falling through 2.90 V until ok is below it, each read on the edge that leaves ok where it is at that moment, so an ok that moved early reads a negative time and fails the row. `edges` counts every crossing while vdd is above 1 V, so a start-up glitch shows as a third edge. |
| `monitor/supply` | `supply_ua` | vdd held at 3.6 V and 125 C with ok high, the current into the monitor's vdd pin plus the ibias current; no figure when ok is under 0.9 vdd |

On the fast ramp ok stays low while vdd is under 1 V at every CI corner (its peak was 0.3 to 0.6 mV in the waveforms read once at each corner, without samples). Until vdd reaches the hv PMOS threshold (about 0.58 V at tt, 0.75 V at ss and 0.33 V at ff) the first inverter is off, okb sits at a few tens of mV set by leakage, and ok is held by its load. Past that point okb follows vdd, the second inverter's NMOS holds ok at 0 V and the switch closes. The comparator's out stays under 50 mV, because the mirror delivers no ibias yet and o1 follows vdd, which keeps the output PMOS off. The ibias node then charges at about 0.07 V/us from the mirror, so the comparator decides only after vdd has reached 3.6 V. The rise is set by the start-up of vcasc, the gate line of the tail cascodes, which MPC charges at ibias/8, because the tail carries almost nothing until vcasc is up. On the comparator's schematic netlist the comparator decides before vcasc is up, and ok rises 0.68 to 0.98 us after vdd passes 3.00 V. With the comparator's extracted netlist in its place the comparator waits for vcasc, and the fast rise fails its limit at tt_3v3_27 and ss_2v7_m40.

Every monitor bench feeds ibias from a PMOS mirror on vdd whose reference sink stops at ground, so the block gets its bias current only once vdd clears the mirror's own VSG. An ideal source would bias the comparator at vdd = 0 and hide its start-up. The supply bench leaves the mirror's reference branch out of `supply_ua`.

`signoff/monitor.toml` includes the locked limits, gives the monitor `layout = ""`, lists the four benches and plants both monitor faults. Each locked ramp row states in its `reason` that its bench drives vdd with the ramp, so signoff judges the slow, fast and temperature benches although they never use the corner's `{vdd}`. With no layout, every row's layout item fails and stands in `signoff/pending` until the next release, while its `ROW/schematic` item is held to the limit on the schematic netlist. The locked area rows read the layout's bounding box, so the binding one stands in `signoff/pending` too. `tests/monitor_config.rs` checks the include, the empty layout, the benches and the items that the faults must fail.

## Faults

| Fault | Patch | Must fail |
|---|---|---|
| `tail_cascode_removed` | MTC removed, mirror unit at L = 0.45 um | `spec:cmrr` |
| `load_pmos_narrow` | M4 20% narrower than M3 | `spec:offset` |
| `second_stage_bias_halved` | M6 at half its current: an even count halved, an odd count kept with a unit of half the width | `spec:delay` |
| `tail_cascode_gate_on_ibias` | MTC's gate moved from vcasc to ibias, which puts MT in triode | `spec:mt_margin` |
| `guard_ring_deleted` | the pair row drawn without its tap ring (a patch of `src/layout/mod.rs`) | `make check-layout`, which must print `guard ring missing around` |
| `model_inertial_delay` | the Verilog model delays out inertially, with both delays, so it drops every input pulse shorter than a delay (a patch of `cells/comparator.v`) | `spec:model_edges` |
| `hysteresis_switch_off` | the monitor's switch gate wired to vss, so the switch never turns on (a patch of `cells/monitor.sch`, in `signoff/monitor.toml`) | `spec:hysteresis/schematic` |
| `ok_pulldown_long` | the second inverter's NMOS drawn 450 um long in place of 0.45 um, so ok falls late on the fast ramp while the slow ramp still reads both thresholds (a patch of `cells/monitor.sch`, in `signoff/monitor.toml`) | `spec:fast_fall/schematic` |

The comparator's circuit faults are patches of the design value, written by `tests/faults/make_patches.py`, which `make size` runs after sizing so that they always fit the current design. The monitor's faults are written by `tests/faults/make_monitor_patch.py` and `tests/faults/make_monitor_fast_patch.py` from the schematic, and CI runs both after `make monitor-views`.

Never edit `cells/comparator.spice`, `cells/comparator.sym`, `lef/comparator.lef`, `design/comparator.toml`, `design/prediction.csv` or the monitor's design value, predictions, schematic and netlist directly. Change the generator and rebuild, because CI compares each committed copy with the one just built.
