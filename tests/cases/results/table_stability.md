| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| peak gain at f0 | at least 34 | 35.9 | dB | ss_cold | 35.9 | 37.0 | met |
| phase margin of each forward OTA loop at its stage's feedback network and load | at least 60 | 66.1 | deg | ff_hot | 66.1 | 115.3 | met |
