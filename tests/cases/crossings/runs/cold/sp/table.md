| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input match S11 at 2.4 GHz | at most -10 | -12.5 | dB | cold | -12.5 | -12.5 | met on the schematic |
| Gain S21 at 2.4 GHz | at least 11 | 9.5 | dB | cold | 9.5 | 9.5 | missed on the schematic |
| S11 of the fixed-current copy | at most -10 | -15 | dB | cold | -15 | -15 | met on the schematic (stretch) |
| Supply power, enabled | at most 12 | 11.25 | mW | cold | 11.25 | 11.25 | met on the schematic |
| Bias error 1 us after enable | at most 2 | 0.5 | %, of final | cold | 0.5 | 0.5 | met on the schematic |
