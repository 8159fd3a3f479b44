| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 of high gain less low gain | at least 10, at most 14 | 12 | dB | tt | 12 | 12 | met on the schematic |
| Rollett K \| least | at least 1 | 2.5 |  | tt | 2.5 | 2.5 | met on the schematic |
