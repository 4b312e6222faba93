| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak gain at f0 | at least 34 | 35.9 | dB | ss_cold | 35.9 | 37.0 | met on the schematic |
| f0 over target | at least 0.8, at most 1.2 | 1.43 |  | ff_hot | 0.78 | 1.43 | missed on the schematic |
