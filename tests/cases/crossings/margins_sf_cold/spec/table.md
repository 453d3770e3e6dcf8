| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VDS - VDSAT of every biased analog device, codes 0, 4 and 5 | at least 0.05 | 0.070715 | V | sf_cold | 0.070715 | 1.303 | met on the schematic |
