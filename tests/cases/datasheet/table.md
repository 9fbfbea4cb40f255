| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest step between adjacent trim codes | at most 8 | 7.42 | fF | tt at 1.62 V, 0 C | 7.1 | 7.42 | met on the schematic |
| High-pass corner, model at real clocks | at least 0.025, at most 0.05 | 0.0351 | Hz | ss_cold | 0.0351 | 0.0352 | met |
| Outputs still unknown after reset | at most 0 | 0 | | tt | 0 | 0 | met |
| Trim reach on each side of zero: the smaller of \|trim\| at the lowest and at the highest code | at least 200 | 207.13 | fF | tt | 207.13 | 218.11 | met on the schematic |
