| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA alone: DC gain, FAST low and high | at least 40 | 43.907 | dB | fast_cold fast=0 | 43.907 | 47.17 | met |
| OTA alone: tail drain margin above saturation, FAST low and high | at least 0 | 20.482 | mV | fast_cold fast=0 | 20.482 | 187.15 | met |
