| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA alone: DC gain, FAST low and high | at least 40 | 44.782 | dB | slow_hot fast=1 | 44.782 | 46.399 | met |
| OTA alone: tail drain margin above saturation, FAST low and high | at least 0 | 29.933 | mV | slow_hot fast=1 | 29.933 | 132.22 | met |
