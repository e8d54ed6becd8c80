| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input offset, mean and 3 sigma | at least -10, at most 10 | 3.1 | mV | ss_2v7_m40 vcm=1.5, 3sigma of 500 samples | -2.8 | 3.1 | met |
| CMRR over vcm 0.9 V to 1.5 V, every mismatch sample | at least 60 | 77.0 | dB | ss_2v7_m40 sample 17 | 77.0 | 131.0 | met |
