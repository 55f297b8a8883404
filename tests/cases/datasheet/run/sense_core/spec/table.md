| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Energy per decision of the drawn core | at most 300 | 216.3 | fJ | ff_hot | 198.2 | 216.3 | met |
| GO to the replica firing the latch, extracted | at least 1.5 | 1.955 | ns | ff_hot | 1.955 | 3.104 | met |
