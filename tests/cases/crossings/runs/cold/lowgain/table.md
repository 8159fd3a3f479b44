| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 of high gain less low gain | at least 10, at most 14 | 9.5 | dB | cold | 9.5 | 9.5 | missed on the schematic |
| Rollett K \| least | at least 1 | 3 |  | cold | 3 | 3 | met on the schematic |
