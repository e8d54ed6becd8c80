# jolly-pair

jolly-pair sizes, draws and signs off the differential comparator of a brown-out detector on IHP SG13G2, built from the 3.3 V devices `sg13_hv_nmos` and `sg13_hv_pmos`. The design is a typed Rust value (`design/comparator.toml`). The tool writes its ngspice netlist, its GDS (through gds21) and its LEF (through lef21) from that value, and the installed command `signoff` judges the result.

## Main job

```
make signoff
```

This builds the tool, writes the views from the design value and runs `signoff run signoff/comparator.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which holds every row, view and fault that is not built or not met yet.

## Tests

```
make test
```

CI runs `.ci/run`, which installs what it uses, rebuilds every view from source, runs the tests, runs the whole sign-off and prints `signoff/pending`.

## What you need

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: kit DRC, LVS, extraction, the LEF check and the benches over corners and mismatch |
| Rust (cargo) | the `jolly-pair` tool |
| ngspice 45 with the kit's OSDI models | every bench |
| KLayout 0.30, Magic 8.3, Netgen 1.5 | run by `signoff` |
| the IHP SG13G2 PDK under `$PDK_ROOT` | models and rule decks |

LVS belongs to `signoff`: Magic extracts the flattened GDS and Netgen compares it with `cells/comparator.spice`. DRC runs the kit's KLayout decks (`ihp-sg13g2.drc` and `sg13g2_maximal.drc`). The project runs no KLayout LVS of its own.

## Layout of the repository

| Path | Contents |
|---|---|
| `src/` | the tool: design value, netlist writer, MOS drawer, placement and routing, GDS and LEF writers |
| `design/comparator.toml` | the design value, written by `make design` |
| `cells/comparator.spice` | the netlist, written by `make views` |
| `lef/comparator.lef` | the LEF view, written by `make views` and compared with the rebuilt one by `signoff` |
| `benches/` | ngspice testbenches that `signoff` runs on the extracted netlist |
| `signoff/` | the sign-off configuration, the locked specification and the pending list |
| `sim/hand_sizing/` | the decks behind the hand-calculated first sizes |
| `doc/` | the hand sizing note and the design review table |

## Make targets

| Target | Does |
|---|---|
| `design` | writes `design/comparator.toml` from the hand-calculated sizes in `src/comparator.rs` |
| `views` | writes the netlist, `build/gds/comparator.gds` and `build/lef/comparator.lef` from the design value; it never runs fitting and never reads sign-off output |
| `signoff` | `make views`, then the whole sign-off |
| `test` | the Rust tests |
| `lock` | `signoff lock`, which compares the locked files with their copies here |

Never edit `cells/comparator.spice`, `lef/comparator.lef` or `design/comparator.toml` directly. Change the generator and rebuild, because CI compares each committed copy with the one just built.
