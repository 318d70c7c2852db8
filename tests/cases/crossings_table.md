| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-stage gm deviation from its mid-rail value, 0 V to VDD common mode, 1.71 V and above | at most 20 | 21.435 | % | tt_hot vdd=1.98 | 20.917 | 21.435 | missed on the schematic |
| Least input-stage gm over 0 V to VDD common mode at 1.62 V, as a share of the mid-rail value at 1.8 V | at least 60 | 88.726 | % | tt_hot vdd=1.62 | 88.726 | 88.726 | met on the schematic |
