| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop gain of the core | at least 37.2 | 39.6 | dB | slow | 39.6 | 42.6 | met |
