| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| delay at code 0 | at most 0.25 | 0.162 | ns | ss_hot | 0.101 | 0.162 | met on the schematic |
| delay at code 3 | at least 0.45 | 0.541 | ns | ff_cold | 0.541 | 0.746 | met on the extracted core |
| output noise to 1 GHz over the peak transimpedance | at most 3 | 4.18 | uA | ss_hot | 4.18 | 4.18 | missed on the schematic |
| model against transistors on the cancellation ratio | at most 15 | 12.5 | % | tt | 12.5 | 12.5 | met on the schematic |
| time from a firing to the removal of the hysteresis | at least 25, at most 40 |  | ns |  |  |  | not run |
| spread of the untrimmed trip point | at most 5 | 3.5036 |  | tt, sigma of 10 samples | 3.5036 | 3.5036 | met on the schematic |
| the same ratio in every sample of a fixed-seed mismatch run | at most 0.5 | 0.31 |  | tt sample 2 | 0.21 | 0.31 | met on the schematic |
