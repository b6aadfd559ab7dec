| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the same with mismatch, 20 fixed-seed samples at the typical corner | at most 5 | 3.1149 | % | fast | 0.03 | 3.1149 | met on the schematic |
