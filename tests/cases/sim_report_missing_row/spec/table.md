| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input offset, mean and 3 sigma | at least -10, at most 10 | 3.1 | mV | ss_2v7_m40 vcm=1.5, 3sigma of 500 samples | -2.8 | 3.1 | met |
