| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain from COL to OUT | at least 3.88, at most 4.12 | 4.1 |  | fast | 3.95 | 4.1 | met on the schematic |
| Residual after the trim search, \|mean\| + 3 sigma | at least -2, at most 2 | 1.8 | mV | tt temp=70, 3sigma of 30 samples | -1.5 | 1.8 | met on the schematic |
| Stretch: the residual within 1 mV | at least -1, at most 1 | 1.8 | mV | tt temp=70, 3sigma of 30 samples | -1.5 | 1.8 | missed on the schematic (stretch) |
| Noise at COL | at most 500 | 280 | uV | fast | 190 | 280 | met on the schematic |
| Model against the transistors | at most 0.3 |  | mV |  |  |  | not measured |
| Lag of a dark frame | at most 1 | 1.2 | % | slow | 0.06 | 1.2 | missed on the schematic |
| Largest trim step on each die | at most 0.8 | 0.61 | mV | tt sample 2 | 0.51 | 0.61 | met on the schematic |
| Capacitance on COL | at least 1.9, at most 2.1 | 1.95 | pF | fast | 1.95 | 2.02 | met on the schematic |
