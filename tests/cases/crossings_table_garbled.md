| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-stage gm deviation from its mid-rail value, 0 V to VDD common mode, 1.71 V and above | at most 20 | 21.435 | % |
