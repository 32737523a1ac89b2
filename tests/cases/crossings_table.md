| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| stability | at least 60 | 58 | degrees | sf_1v62_0c | 58 | 91.1 | missed |
