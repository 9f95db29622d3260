| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Enable to output within 2% of final at 1 mA | at most 3 | 1.0065 | us | fast_cold | 1.0065 | 1.0065 | met |
| Enable to output within 2% of final at 1 mA | at most 1.5 | 1.0065 | us | fast_cold | 1.0065 | 1.0065 | met (stretch) |
