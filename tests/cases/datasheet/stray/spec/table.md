| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| a row that no configuration holds | at most 5 | 1.0 | % | tt | 1.0 | 1.0 | met on the schematic |
