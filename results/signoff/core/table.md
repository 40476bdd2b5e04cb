| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ring period / 8 at Vddro 1.8 V, the drawn core alone, extracted, with its comparator, level-shifter and counter loads | at most 150 | 134.23 | ps | ss_cold vddro=1.8 | 102.56 | 134.23 | met |
