# Hand sizing of the comparator

The first comparator is a two-stage circuit built only from `sg13_hv_nmos` and `sg13_hv_pmos`. An NMOS pair with a cascoded tail drives a PMOS mirror load, and a PMOS common-source stage with an NMOS sink drives `out`. A small branch sets the tail cascode gate. This note gives the hand sizes, the reasoning behind each group and the schematic figures that the decks in `sim/hand_sizing` print with the kit's ngspice models.

## Circuit

Every NMOS bulk is tied to vss and every PMOS bulk to vdd. The `ibias` pin sinks the reference current from an external source tied to vdd (200 nA nominal, 150 nA to 250 nA).

| Device | Type | Drain | Gate | Source | Role |
|---|---|---|---|---|---|
| MB | nmos | ibias | ibias | vss | reference diode |
| MT | nmos | tm | ibias | vss | tail mirror |
| MTC | nmos | tail | vcasc | tm | tail cascode |
| M1 | nmos | d1 | inn | tail | input on the diode side |
| M2 | nmos | o1 | inp | tail | input on the output side |
| M3 | pmos | d1 | d1 | vdd | load diode |
| M4 | pmos | o1 | d1 | vdd | load output |
| M5 | pmos | out | o1 | vdd | second stage |
| M6 | nmos | out | ibias | vss | second-stage sink |
| MBN | nmos | pb | ibias | vss | cascode-bias branch sink |
| MPB | pmos | pb | pb | vdd | cascode-bias branch diode |
| MPC | pmos | vcasc | pb | vdd | current source into MBC |
| MBC | nmos | vcasc | vcasc | vss | cascode gate diode |

Because inp drives M2 on the output side, `out` is high when inp is above inn.

## Unit sizes

Each group is a repeated unit. W is the unit's total width over its `ng` fingers, so the finger width is W/ng. Counts are numbers of unit instances in parallel, and a mirror ratio is a ratio of counts.

| Group | Type | W (um) | L (um) | ng | Count | Shares its unit with |
|---|---|---|---|---|---|---|
| MB | nmos | 15 | 4 | 2 | 2 | MT, M6, MBN |
| MT | nmos | 15 | 4 | 2 | 16 | MB, M6, MBN |
| MTC | nmos | 8 | 1 | 1 | 8 | |
| M1 | nmos | 40 | 0.85 | 4 | 4 | M2 |
| M2 | nmos | 40 | 0.85 | 4 | 4 | M1 |
| M3 | pmos | 0.5 | 10 | 1 | 2 | M4, M5 |
| M4 | pmos | 0.5 | 10 | 1 | 2 | M3, M5 |
| M5 | pmos | 0.5 | 10 | 1 | 3 | M3, M4 |
| M6 | nmos | 15 | 4 | 2 | 12 | MB, MT, MBN |
| MBN | nmos | 15 | 4 | 2 | 1 | MB, MT, M6 |
| MPB | pmos | 1 | 4 | 1 | 1 | MPC |
| MPC | pmos | 1 | 4 | 1 | 2 | MPB |
| MBC | nmos | 0.5 | 3.05 | 1 | 1 | |

These sizes are typed into `Comparator::hand_sized` in `src/comparator/design.rs`. `make hand` writes that value and its netlist to `build/hand/`, beside the sized design that later replaced it, and the decks simulate that netlist.

## Reasoning by group

### Mirror ratios

MB holds two units, so one unit carries ibias/2. MT has 16 units, which gives a tail current (ISS) of 8 ibias, or 1.6 uA at 200 nA. M6 has 12 units and sinks 6 ibias. MBN has one unit and sends ibias/2 into MPB, and MPC has two units, so MBC takes ibias. The two bias branches together cost 1.5 ibias. The NMOS unit runs at about 27 nA per square, well into weak inversion (gm/ID of MT is 19 at 125 C, 26 at 27 C and 32 at -40 C), which keeps the saturation voltage of MT close to its floor.

### Input pair

Each pair device is four units of 40/0.85, so W/L is 188 and the gate area is 136 um2. The pair sits in weak inversion with gm/ID of 23 at 125 C, 30 at 27 C and 39 at -40 C. The width is set by headroom, not by offset. At ss, -40 C and vcm 0.9 V the common source follows the input one gate-source voltage down, and doubling the pair width raises it by only UT ln 2 (14 mV at -40 C) because the body effect takes the rest. Narrower pairs tried during sizing left a tail window too close to the 50 mV floor at that corner. The area is above the 85 um2 of the offset budget, so the threshold term of the 3 sigma offset drops to about 2.6 mV with the pair-difference coefficient of 9.9 mV um.

The short length lifts the common source further through threshold roll-off, at the price of a higher pair gds/ID. The first stage still reaches 41 dB.

### Load and second stage

The load unit is 0.5/10, and M3 and M4 are two units each, so each unit carries ISS/4 (400 nA at 27 C). The load runs strongly inverted with gm/ID of 2.7 at 27 C, 3.1 at -40 C and 2.3 at 125 C. The minimum width keeps the gate area per unit of current small, which matters because M5 shares the unit and its gate is most of the capacitance at o1.

M5 has three units, so at VSG5 = VSG3 it sources 3 ISS/4 = 6 ibias, exactly the M6 sink current. The balanced output therefore needs no systematic offset beyond the pair's own gds term.

The falling output edge is the slow one. The first stage must lift o1 by about 2 V with a net current of about 0.1 ISS at 10 mV of overdrive, and M6 must then discharge 1 pF. The o1 capacitance is set mostly by the M5 gate, and the M5 gate area for a given sink current falls with the square of the load unit current. A tail of 8 ibias against a sink of 6 ibias lets M5 be only three units, which is why the tail is the largest current in the cell.

### Tail and cascode bias

MTC is eight units of 8/1, about 25 nA per square, deep in weak inversion. Its saturation voltage is close to 4 UT, as is that of MT, so both margins need a drain voltage that rises with temperature. The cascode-bias branch is a single diode MBC of 0.5/3.05 fed with ibias from MPC. Because MBC is strongly inverted, its gate-source voltage falls with temperature more slowly than that of the weakly inverted MTC, so V(tm) rises from 113 mV at -40 C to 168 mV at 125 C and tracks the saturation voltage of MT. The MT margin then stays between 30 mV and 35 mV at every corner. This MBC size and the MPC to MPB ratio of 2 were picked from a sweep of the MBC width and length and of the branch current at all seven corners with vcm at 0.9 V. A pair of stacked diodes was not needed.

The saturation voltage in every margin below is the `vdss` operating-point output of the kit's PSP model for one unit of the group. In these weakly inverted devices it sits within a few mV of 4 UT. The margin of a device is its VDS minus that value.

## Simulated figures

Every figure below was printed by `sim/hand_sizing/run.sh` (command `sim/hand_sizing/run.sh` from the project root, with `PDK_ROOT` set). The decks are named in each table. Delay runs use ibias of 150 nA and 1 pF on `out`. Gain, window and offset runs use 200 nA.

### Supply current

Deck `benches/supply.sp`, wrapped with the models and the hand-sized netlist, at 3.6 V, 125 C and ibias 250 nA, with inp 10 mV above inn so that `out` is high.

| Process | Supply (uA) |
|---|---|
| tt | 4.256 |
| ss | 4.249 |
| ff | 4.263 |
| sf | 4.254 |
| fs | 4.257 |

### Tail window

Deck `sim/hand_sizing/op.sp` with inp and inn both at vcm and ibias at 200 nA.

| Corner | vcm (V) | Tail (V) | MT margin (mV) | MTC margin (mV) | Sum (mV) |
|---|---|---|---|---|---|
| tt 3.3 V 27 C | 0.9 | 0.323 | 30.4 | 83.6 | 114.0 |
| tt 3.3 V 27 C | 1.5 | 0.805 | 33.1 | 562.5 | 595.6 |
| ss 2.7 V -40 C | 0.9 | 0.225 | 30.3 | 29.0 | 59.4 |
| ss 2.7 V -40 C | 1.5 | 0.705 | 33.5 | 506.8 | 540.3 |
| ff 3.6 V 125 C | 0.9 | 0.460 | 30.8 | 155.1 | 185.9 |
| ff 3.6 V 125 C | 1.5 | 0.940 | 33.4 | 632.6 | 666.0 |
| sf 3.6 V 125 C | 0.9 | 0.403 | 31.6 | 96.5 | 128.0 |
| sf 3.6 V 125 C | 1.5 | 0.877 | 34.2 | 567.9 | 602.1 |
| fs 3.6 V 125 C | 0.9 | 0.440 | 30.8 | 134.8 | 165.7 |
| fs 3.6 V 125 C | 1.5 | 0.918 | 33.4 | 610.3 | 643.7 |
| sf 2.7 V -40 C | 0.9 | 0.244 | 30.7 | 48.5 | 79.1 |
| sf 2.7 V -40 C | 1.5 | 0.727 | 33.7 | 528.3 | 562.0 |
| fs 2.7 V -40 C | 0.9 | 0.283 | 30.6 | 87.4 | 118.1 |
| fs 2.7 V -40 C | 1.5 | 0.769 | 33.5 | 571.1 | 604.5 |

### Gain and delay

Gain comes from `sim/hand_sizing/gain.sp`, which sweeps inp in 0.2 uV steps around the trip point and takes the slope of `out` (total) and of `o1` (first stage) where `out` crosses vdd/2. Delay comes from `sim/hand_sizing/delay.sp`, which steps inp from vcm - 100 mV to vcm + 10 mV (rise) and from vcm + 100 mV to vcm - 10 mV (fall) with 1 ns edges.

| Corner | vcm (V) | First stage (dB) | Total (dB) | Rise (us) | Fall (us) |
|---|---|---|---|---|---|
| tt 3.3 V 27 C | 0.9 | 42.0 | 81.8 | 1.38 | 3.04 |
| tt 3.3 V 27 C | 1.5 | 41.0 | 80.8 | 1.39 | 2.81 |
| ss 2.7 V -40 C | 0.9 | 42.1 | 80.2 | 1.10 | 2.30 |
| ss 2.7 V -40 C | 1.5 | 41.1 | 79.1 | 1.20 | 2.07 |
| ff 3.6 V 125 C | 0.9 | 41.7 | 82.8 | 1.81 | 3.59 |
| ff 3.6 V 125 C | 1.5 | 40.7 | 81.8 | 1.81 | 3.30 |
| sf 3.6 V 125 C | 0.9 | 41.8 | 82.8 | 1.85 | 3.63 |
| sf 3.6 V 125 C | 1.5 | 40.9 | 81.9 | 1.85 | 3.34 |
| fs 3.6 V 125 C | 0.9 | 41.7 | 82.5 | 1.86 | 3.53 |
| fs 3.6 V 125 C | 1.5 | 40.8 | 81.6 | 1.87 | 3.25 |
| sf 2.7 V -40 C | 0.9 | 42.1 | 80.4 | 1.06 | 2.33 |
| sf 2.7 V -40 C | 1.5 | 41.1 | 79.4 | 1.11 | 2.12 |
| fs 2.7 V -40 C | 0.9 | 42.0 | 80.1 | 1.07 | 2.27 |
| fs 2.7 V -40 C | 1.5 | 41.0 | 79.0 | 1.21 | 2.05 |

The same gain runs put the trip point of the matched circuit 0.14 mV to 0.18 mV above inn.

### Offset and CMRR

Deck `sim/hand_sizing/offset.sp` with the `_mismatch` model sections and seeds 1 to 30, at the three CI corners. It finds the trip point of a DC sweep at vcm 0.9 V and 1.5 V. The offset column is the larger of |mean| + 3 sigma at the two ends, and CMRR is 600 mV over the change of offset between the two ends, worst of the 30 samples. This is a rough check only. The servo benches and the worst 50 mV step are not part of it.

| Corner | Mean (mV) | Sigma (mV) | \|Mean\| + 3 sigma (mV) | At vcm (V) | Worst CMRR (dB) |
|---|---|---|---|---|---|
| tt 3.3 V 27 C | -0.049 | 0.855 | 2.61 | 0.9 | 77.1 |
| ss 2.7 V -40 C | -0.036 | 0.865 | 2.63 | 0.9 | 76.6 |
| ff 3.6 V 125 C | -0.072 | 0.854 | 2.64 | 0.9 | 76.8 |

## Known limits

The supply current of 4.26 uA is above the planned 2 to 4 uA, although it is well inside the 10 uA limit. It buys the delay margin with a strongly inverted load. A smaller tail is possible, but it slows the first stage and gives back little headroom.

The cascode gate follows ibias less steeply than the tail does, because MBC is strongly inverted and MTC is not. The window holds at 200 nA, but at the ends of the ibias range one margin shrinks. `run.sh` prints these points under "Tail window at the ends of the ibias range" (deck `sim/hand_sizing/op.sp`, vcm 0.9 V).

| Corner | ibias | MT margin (mV) | MTC margin (mV) | Sum (mV) |
|---|---|---|---|---|
| ss 2.7 V -40 C | 150 nA | 21.1 | 46.5 | 67.6 |
| ss 2.7 V -40 C | 250 nA | 38.5 | 14.0 | 52.5 |
| ff 3.6 V 125 C | 150 nA | 18.4 | 179.7 | 198.0 |
| sf 2.7 V -40 C | 250 nA | 38.8 | 33.5 | 72.3 |

At 150 nA the MT margin is 18 mV to 22 mV at every corner, and at 250 nA the MTC margin at ss and -40 C is 14 mV. The delay runs use 150 nA, so they already include the thinner MT margin.

## Running the decks

You run everything with `sim/hand_sizing/run.sh` from the project root after `make hand` and with `PDK_ROOT` set. Each ngspice run gets its own folder under `build/hand_sizing/runs` with a copy of the kit's `.spiceinit`, the deck, the hand-sized netlist and a `corner.inc` that holds the model section, the temperature and the parameters. The script stops on the first run that fails or prints no value. `SAMPLES` sets the number of mismatch samples (30 by default), and the whole script takes about five minutes on one core.
