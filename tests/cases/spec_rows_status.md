| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output voltage into 1 uA | at least 1 | 1.02 | V | ff | 1.02 | 1.1 | passed |
| draw | at most 250 | 120 | nA | tt | 90 | 120 | met |
| open-loop gain \| at 1 kHz | at least 40 | 45 | dB | ss | 45 | 52 | met |
| open-loop gain reached as a stretch aim | at least 60 | 45 | dB | ss | 45 | 52 | missed (stretch) |
