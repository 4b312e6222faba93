| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| held sample with sample raised 20 us ahead of each 2 us acquisition at 4 kS/s, against the same channel with sample tied high, their mean difference removed, range L codes 2 and 8 and range H code 15, LSB of vdd/4096 | at most 0.5 | 0.1 | LSB | tt | 0.1 | 0.1 | met on the schematic |
| supply current at range L code 8 with sample raised 20 us ahead of each 2 us acquisition at 4 kS/s, reference current excluded | at most 0.5 | 0.1 | uA | tt | 0.1 | 0.1 | met on the schematic |
| supply current at range L code 8 with sample raised 20 us ahead of each 2 us acquisition at 4 kS/s, reference current excluded, at every corner | at most 0.5 | 0.1 | uA | tt | 0.1 | 0.1 | met on the schematic |
| supply current at code 0, reference current excluded | at most 30 | 0.1 | nA | tt | 0.1 | 0.1 | met on the schematic |
