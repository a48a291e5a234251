| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| function | at least 0.882, at most 0.918 | 0.8895 | V | ss_hot | 0.8895 | 0.9052 | met |
