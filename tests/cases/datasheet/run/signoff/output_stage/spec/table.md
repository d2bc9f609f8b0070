| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OUT capacitance, on the extracted output stage | at most 0.6 | 0.56924 | pF | ss | 0.51515 | 0.56924 | met |
