| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| interpolator integral nonlinearity over 64 codes, extracted | at most 15 | 5.0821 | deg | ss_cold | 3.71313 | 5.0821 | met |
