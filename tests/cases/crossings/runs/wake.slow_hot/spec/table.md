| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Enable to output within 2% of final at 1 mA | at most 3 | 1.6212 | us | slow_hot | 1.6212 | 1.6212 | met |
| Enable to output within 2% of final at 1 mA | at most 1.5 | 1.6212 | us | slow_hot | 1.6212 | 1.6212 | missed (stretch) |
