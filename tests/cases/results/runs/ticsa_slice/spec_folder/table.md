| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sense amplifier input offset sigma of the extracted slice, no trim | at most 15 | 5.9975 | mV | tt, sigma of 30 samples | 5.9975 | 5.9975 | met |
| Substrate-tie distance (LU.b) of the slice, own script | at most 0 | 0 |  | tt | 0 | 0 | met |
