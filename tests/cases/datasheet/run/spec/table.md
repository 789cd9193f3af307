| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| highest frequency covered | at least 1.2 | 1.26912 | GHz | ss | 1.26912 | 2.27 | met |
| cold start to lock | at most 10 | 8.41 | us | ss | 8.39 | 8.41 | met |
| output frequency error | at most 100 | 0.0412 | ppm | tt | 0.0412 | 0.0412 | met |
| output frequency error | at most 100 | 0.37 | ppm | ff | 0.0412 | 0.37 | met |
| supply power in lock | at most 18 | 12.243 | mW | tt | 12.243 | 12.243 | met |
| largest weight error | at most 5 | 1.25 | % | tt sample 2 | 0.4 | 1.25 | met on the schematic |
| jitter at typical | at most 10 | 9.13 | ps | tt | 9.13 | 9.13 | stretch, met |
| lowest open plate | at least 0 | 0.233 | V | ss | 0.233 | 0.31 | met |
| violations after routing | at most 0 | 0 | count | tt | 0 | 0 | missed |
