| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input match S11 at 2.4 GHz | at most -10 | -20 | dB | tt | -20 | -20 | met on the schematic |
| Gain S21 at 2.4 GHz | at least 11 | 15 | dB | tt | 15 | 15 | met on the schematic |
| S11 of the fixed-current copy | at most -10 | -14 | dB | tt | -14 | -14 | met on the schematic (stretch) |
| Supply power, enabled | at most 12 | 12 | mW | tt | 12 | 12 | met on the schematic |
| Bias error 1 us after enable | at most 2 | 0.25 | %, of final | tt | 0.25 | 0.25 | met on the schematic |
