| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mismatch | at most 4 | 1.62 | % | tt, 3sigma of 50 samples | 1.2 | 1.62 | missed |
