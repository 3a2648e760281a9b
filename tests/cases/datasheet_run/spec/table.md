| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain at 1 kHz | at least 50 | 51.2 | dB | ss | 51.2 | 55.4 | met |
| integrated output noise | at most 10 | 12.5 | uV | tt sample 2 | 9.5 | 12.5 | missed |
| largest spur at the output | at most -60 | -71 | dBc | tt | -71 | -71 | met (stretch) |
