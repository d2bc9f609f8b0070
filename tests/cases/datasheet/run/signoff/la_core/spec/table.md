| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LA gain, on the extracted core | at least 18 | 21.772 | dB | ss | 21.772 | 23.007 | met |
