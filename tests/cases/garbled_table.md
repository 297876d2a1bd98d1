| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| midband transimpedance at the low comparator input, 2 pF photodiode | at least 40 | 52.195 | kOhm | ff_hot | 52.195 | 64.687
