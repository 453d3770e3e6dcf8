| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VDS - VDSAT of every biased analog device, codes 0, 4 and 5 | at least 0.05 | 0.069728 | V | fs_hot | 0.069728 | 1.0783 | met on the schematic |
