| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias block alone: EN to 90% of the tail mirror current | at most 0.4 |  | us |  |  |  | not measured |
