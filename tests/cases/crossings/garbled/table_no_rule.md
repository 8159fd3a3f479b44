| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
| Input match S11 at 2.4 GHz | at most -10 | -9.5 | dB | hot | -9.5 | -9.5 | missed on the schematic |
| Gain S21 at 2.4 GHz | at least 11 | 13 | dB | hot | 13 | 13 | met on the schematic |
| S11 of the fixed-current copy | at most -10 | -12 | dB | hot | -12 | -12 | met on the schematic (stretch) |
| Supply power, enabled | at most 12 | 10 | mW | hot | 10 | 10 | met on the schematic |
| Bias error 1 us after enable | at most 2 | 0.75 | %, of final | hot | 0.75 | 0.75 | met on the schematic |
