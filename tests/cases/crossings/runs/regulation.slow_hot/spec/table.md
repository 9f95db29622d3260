| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output within 40 mV of 1.200 V over 0.1 to 2 mA, mean plus three sigma of mismatch | at most 40 | 41.327 | mV | slow_hot, 3sigma of 30 samples | -1.2046 | 41.327 | missed |
