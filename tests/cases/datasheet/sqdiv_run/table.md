| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| law error of the core | at least -2, at most 2 | -1.25 | % | tt | -1.25 | 0.5 | met |
