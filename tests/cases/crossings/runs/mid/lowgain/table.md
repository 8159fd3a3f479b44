| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 of high gain less low gain | at least 10, at most 14 | 12 | dB | mid | 12 | 12 | met on the schematic |
| Rollett K \| least | at least 1 | 2 |  | mid | 2 | 2 | met on the schematic |
