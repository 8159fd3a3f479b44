| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input match S11 at 2.4 GHz | at most -10 | -11 | dB | mid | -11 | -11 | met on the schematic |
| Gain S21 at 2.4 GHz | at least 11 | 12.25 | dB | mid | 12.25 | 12.25 | met on the schematic |
| S11 of the fixed-current copy | at most -10 | -9 | dB | mid | -9 | -9 | missed on the schematic (stretch) |
| Supply power, enabled | at most 12 | 11.75 | mW | mid | 11.5 | 11.75 | met on the schematic |
| Bias error 1 us after enable | at most 2 | 1.25 | %, of final | mid | 1.25 | 1.25 | met on the schematic |
