| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias start-up, from VDD settled to the reference current within 1 % | at most 5 | 1 | us | tt ramp=1u | 1 | 1 | met |
