| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| delay at code 0 | at most 0.25 | 0.131 | ns | fast_hot | 0.131 | 0.131 | met on the schematic |
| time from a firing to the removal of the hysteresis | at least 25, at most 40 | 19.663 | ns | fast_hot | 19.663 | 35.048 | missed on the schematic |
