| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mid-band differential transimpedance, range H | at least 46 | 49.2 | dBohm | ss_bcs | 49.2 | 49.2 | met on the schematic |
| VDS minus VDS,sat of every device meant to be saturated, both ranges | at least 50 | 44.7 | mV | ss_bcs | 44.7 | 812 | missed |
| time from the supply ramp to a differential output within 15 mV of its final value | at most 20 |  | us |  |  |  | not measured |
