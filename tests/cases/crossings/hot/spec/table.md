| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator_decision | at most 10 | 12.5 | ns | hot | 12.5 | 12.5 | missed on the schematic |
| ota_gain | at least 66 | 53.94 | dB | hot | 53.94 | 53.94 | missed on the schematic |
| ota_current | no limit | 54.17 | uA | hot | 54.17 | 54.17 | measured on the schematic (stretch) |
