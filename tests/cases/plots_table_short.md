| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-stage gm deviation from its mid-rail value | at most 20 | 15.75 | % | ss_cold vdd=1.98 |
