| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ring period / 8 at Vddro 1.8 V, the drawn core alone, extracted, with its comparator, level-shifter and counter loads | at most 150 | 131.26 | ps | ss_hot vddro=1.8 | 98.802 | 131.26 | met |
