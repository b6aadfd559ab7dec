| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| rise of VS over the 20 ms after Rdy at V_OC = 1.2 V, whole IP on transistors | at least 0.3 |  | V |  |  |  | not measured |
| the same with mismatch, 20 fixed-seed samples at the typical corner | at most 5 |  | % |  |  |  | not measured |
| power into VS held at 2.5 V, net of the IP's own draw, V_OC = 2 V, extracted core, the same code | at least 60 |  | uW |  |  |  | not measured |
| SSHI at its best VS within 1.4 to 3.0 V over a full bridge of the same devices at its own best, V_OC = 2 V, model | at least 3 |  | x |  |  |  | not measured |
| the same with mismatch, 20 fixed-seed samples at the typical corner | at most 0 | 0 |  | tt |  |  | met on the schematic |
