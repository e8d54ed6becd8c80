# Offset mismatch model against the two netlists

The sizer's offset sigma adds, in quadrature, the pair's and the load's area terms (fitted from device-pair Monte Carlo runs, `fit/mismatch.csv`) and the per-instance terms of the kit's hv MOS mismatch section. The kit draws a length and a width deviation of 3 nm once an instance. The extracted netlist holds one instance a finger, so each per-instance term falls with the root of the fingers a side. The length term is 3 nm times the gate-voltage change a micron of length, read from the fitted tables at the device's own operating point, and the width term is 3 nm over the finger width divided by gm/ID. The load's terms are referred to the input by the ratio of the load's gm/ID to the pair's.

You can read below how far the prediction lies from each netlist. The schematic netlist holds one instance a unit (ng = 4 for the pair), so its per-instance terms are larger than the extracted netlist's.

## Design of a3931a9 (pair 4 x 20/0.6 um, ng = 4, a side)

From `sim/instance_mismatch/run.sh` (1000 seeds each, tt, 27 C, vcm 0.9 V; see `sim/instance_mismatch/README.md`):

| Netlist | Predicted sigma (mV) | Measured sigma (mV) | Measured mean (mV) |
|---|---|---|---|
| schematic, 4 instances a side | 1.503 | 1.508 | +0.188 |
| extracted, 16 instances a side | 1.483 | 1.487 | +0.161 |

The study found no mean offset of +0.5 mV on either netlist. With mismatch off, the schematic reads +0.190 mV and the extracted netlist +0.191 mV, and the parasitic resistors move the extracted figure by 1.6 uV.

## Lean design (pair 4 x 10/0.6 um, ng = 4, a side)

| Source | Offset sigma (mV) | Mean plus 3 sigma (mV) | Worst CMRR (dB) |
|---|---|---|---|
| sizer, `design/prediction.csv` | 2.15 to 2.19 | 6.70 to 6.76 | 75.4 (worst of 30, predicted) |
| extracted, 30 samples (SIGNOFF-d42774a) | about 2.7 | 8.29 | 75.22 |
| extracted, 500 samples (`make mc500` at e37f035, `doc/mc500.md`) | 2.10 to 2.12 | 6.58 | 71.24 |

Over 500 samples the offset sigma lies within 3% of the prediction. The 30 samples of signoff's seeds 1 to 30 read about 25% higher, which lies within the spread of a 30-sample estimate, and they keep 1.7 mV below the 10 mV limit. A schematic-level Monte Carlo of the lean design was not run. The worst CMRR of 500 samples is 4 dB under the sizer's worst-of-30 estimate, as expected of the larger draw.
