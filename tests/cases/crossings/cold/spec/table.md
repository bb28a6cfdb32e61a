| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ota_gain | at least 66 | 83.982 | dB | cold | 83.982 | 83.982 | met on the schematic |
| ota_current | no limit | 31.55 | uA | cold | 31.53 | 31.55 | measured on the schematic (stretch) |
| comparator_decision | at most 10 | 3.125 | ns | cold | 3.125 | 3.125 | met on the schematic |
