| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| smallest output slope over 10 pA to 100 nA at DC, ten points a decade, so also monotonic | at least 30 |  | mV/dec |  |  |  | not measured |
| the same over 1 pA to 1 uA (120 dB) | at least 30 |  | mV/dec |  |  |  | not measured (stretch) |
