| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output drift in the 10 uA range | at most 400 | 574.86 | ppm/C | ss_hot_lv_low | 574.86 | 574.86 | missed on the schematic |
| Output drift in the 1 uA range | at most 500 | 575.76 | ppm/C | ss_hot_lv_low | 575.76 | 575.76 | missed on the schematic |
| Output drift in the 10 uA range at typical, stretch goal | at most 150 | 574.86 | ppm/C | ss_hot_lv_low | 574.86 | 574.86 | missed on the schematic (stretch) |
