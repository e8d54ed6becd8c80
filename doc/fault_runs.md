# Fault runs

This note records the early run of the plain-tail fault, made as soon as the CMRR bench existed. Every fault is also run by `signoff run` in its faults check, which applies the patch to a copy of the project and rebuilds the views there.

## Plain tail (`tail_cascode_removed`)

The patch `tests/faults/tail_cascode_removed.patch` removes MTC, ties the MT drains to the common source and takes the shared mirror unit (MB, MT, M6 and MBN) to L = 0.45 um. The run was made in a copy of the project at commit a435de4 plus the uncommitted benches and fault patches, with the patch applied and the views rebuilt by `jolly-pair views`:

```
signoff sim signoff/comparator.toml cmrr --out build/fault_tail
```

It simulated the extracted netlist with the 30 mismatch seeds of the CMRR row at each CI corner. Each value is the worse of the range figure and the worst 50 mV step of one sample.

| Corner | Least CMRR (dB) | Greatest CMRR (dB) | Sigma (dB) |
|---|---|---|---|
| tt, 3.3 V, 27 C | 57.2 | 61.9 | 1.09 |
| ss, 2.7 V, -40 C | 56.8 | 61.4 | 1.10 |
| ff, 3.6 V, 125 C | 57.7 | 62.1 | 0.94 |

The worst sample is 56.77 dB at ss, 2.7 V, -40 C, seed 10, and 147 of the 180 values fall under the 60 dB limit, so the CMRR row catches the fault at every corner. The intact design's worst sample in the same bench is given in the closing figures of the sign-off run, and stays above 75 dB.

The long, strongly inverted load (gm/ID of 2.3 to 3.1) is what makes the catch. Its current mismatch turns the fall of the tail impedance into an offset that moves with the common mode.
