| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mid-band differential transimpedance, range H | at least 46 | 53.524 | dBohm | ff_wcs | 53.524 | 53.524 | met on the schematic |
| input-referred noise current, 10 MHz to 2.0 GHz, range H, from .noise | at most 1.6 | 0.76088 | uA | ff_wcs | 0.76088 | 0.76088 | met on the schematic |
| drop across R_B (vdd - VGS1 - VGS5), both ranges | at least 100 | 419.91 | mV | ff_wcs | 419.91 | 423.59 | met |
| input resistance at the range H bandwidth edge | at most 60 | 63.613 | ohm | ff_wcs | 63.613 | 63.613 | missed on the schematic (stretch) |
| gain \| phase, *stray* | at most 1 |  | dB |  |  |  | not measured (stretch) |
