| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input-stage gm deviation from its mid-rail value | at most 20 | 15.75 | % | ss_cold vdd=1.98 | 12.5 | 15.75 | met on the schematic |
| Least input-stage gm at 1.62 V | at least 60 | 84.5 | % | tt vdd=1.62 | 84.5 | 86.25 | met on the schematic |
| Offset before trim at VDD/2, reported | no limit | -2.5 | mV | tt sample 1 | -2.5 | 1.75 | measured on the schematic (stretch) |
| Offset after trim at VDD/2, reported | no limit | 0.25 | mV | tt sample 1 | -0.125 | 0.25 | measured on the schematic (stretch) |
| Model pre-trim offset against the transistors | at most 0.15 |  | mV |  |  |  | not measured |
