| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access, clock edge to valid data | at most 4 | 2.8573 | ns | ss | 1.295 | 2.8573 | met on the schematic |
| Bitline differential at sense enable | at least 100 | 92.5 | mV | sf | 92.5 | 229.87 | missed on the schematic |
| Sense amplifier input offset, sigma \| no trim | at most 15 | 6.2934 | mV | ff, sigma of 30 samples | 5.8732 | 6.2934 | met |
| Timed model against transistor access time | at most 10 | 0.68605 | % | sf | 0.23553 | 0.68605 | met on the schematic |
| Drawn column slice, reported and not bound | no limit | 163.21 | um2 | the bounding box of ticsa_slice | 163.21 | 163.21 | measured (stretch) |
| Bit-order words and the March C- fragment, fixed-seed mismatch | at most 0 |  | bits |  |  |  | not measured |
| Bitcell alone with its bitline load writes both values | at least 1 | 1 |  | sf | 1 | 1 | met on the schematic |
