| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output within 40 mV of 1.200 V over 0.1 to 2 mA, mean plus three sigma of mismatch | at most 40 | 4.5795 | mV | fast_cold, 3sigma of 30 samples | -0.54747 | 4.5795 | met |
