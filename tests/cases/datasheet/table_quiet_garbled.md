| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 over target, every code of both ranges, untrimmed | at least 0.8, at most 1.2 | 0.81922 |  | ss_cold | 0.81922 | 1.1733 | met on the schematic |
| f0 over target in quiet mode, every code of range L, untrimmed | at least 0.8, at most 1.2 | 0.84127 |  | ss_cold | 0.84127 | 1.1502 | met on the schematic |
| f0 of code N+1 over f0 of code N in quiet mode, range L | at least 1.0 | 1.0652 |  | ff_hot | 1.0652 | 1.5104 | met on the schematic |
| peak gain at f0 in quiet mode, input to buffer output, every code of range L | at least 34 | 36.012 | dB | ff_hot | 36.012 | 37.311 | met on the schematic |
| input-referred noise in quiet mode, 500 Hz to 2 kHz, range L code 8, from .noise | at most 18 |  | uV | ff_hot | 14.113 | 17.204 | met on the schematic |
| THD in quiet mode at 200 mVpp output at f0, range L code 8 | at most -34 | -36.05 | dB | ff_hot | -36.81 | -36.05 | met on the schematic |
| f0 sigma over mean from mismatch in quiet mode, range L code 2 | at most 0.06 | 0.018114 |  | tt, sigma/mean of 30 samples | 0.018114 | 0.018114 | met on the schematic |
| f0 sigma over mean from mismatch in quiet mode, range L code 8 | at most 0.06 | 0.011032 |  | tt, sigma/mean of 30 samples | 0.011032 | 0.011032 | met on the schematic |
| vo2 within 1 mV of its final value after a change of quiet either way, range L code 2 | at most 120 | 38.215 | ms | ss_cold | 2.0511 | 38.215 | met on the schematic |
| THD in quiet mode at 200 mVpp output at f0, range L code 8, 1.5 dB inside the limit | at most -35.5 | -36.05 | dB | ff_hot | -36.81 | -36.05 | met on the schematic |
