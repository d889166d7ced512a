| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| FWHM of the shutter response | at most 1 | 0.84712 | ns | slow | 0.756 | 0.84712 | met on the schematic |
| delay match with mismatch | at least -10, at most 10 | 7.25 | ps | tt sample 3 | -3.5 | 7.25 | met on the schematic |
