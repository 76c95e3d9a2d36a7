| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output current over its nominal value | at least 0.95, at most 1.05 | 1.3279 |  | ss_hot_lv_low | 1.3277 | 1.3279 | missed on the schematic |
| Worst sink current from 0.5 V to the supply | at most 2 | 0.057597 | % | ss_hot_lv_low | 0.05544 | 0.057597 | met on the schematic |
| Output current in the 10 uA range at 27 C and 1.8 V | no limit | 13.071 | uA | ss_hot_lv_low temp=27 vdd=1.8 | 13.071 | 13.071 | measured on the schematic (stretch) |
