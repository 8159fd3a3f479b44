| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 of high gain less low gain | at least 10, at most 14 | 14.5 | dB | hot | 14.5 | 14.5 | missed on the schematic |
| Rollett K \| least | at least 1 | 4 |  | hot | 4 | 4 | met on the schematic |
