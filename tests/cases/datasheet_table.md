| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 1 kHz | at least 28.8, at most 31.2 | 29.5 | V/V | ss_cold | 29.5 | 30.5 | met on the schematic |
| a stretch row on the loop gain | at least 95 | 25.1 | dB | ff_hot_1v1 | 25.1 | 35.9 | missed on the schematic (stretch) |
