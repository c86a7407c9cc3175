| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| main | at least 15, at most 30 | 18.66 | uA | ss | 18.66 | 24.02 | met |
| rout_stretch | at least 20 | 67.568 | MOhm | ss temp=100 | 67.568 | 67.568 | met (stretch) |
| glitch | at most 2 | 1.05 | % | ff | 0.92 | 1.05 | met |
