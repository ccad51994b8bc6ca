| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| minimum S21 over 3.1 to 10.6 GHz | at least 9 | 9.8242 | dB | tt | 9.8242 | 9.8242 | met |
| maximum S11 over 3.1 to 10.6 GHz | at most -6 | -0.80064 | dB | tt | -0.80064 | -0.80064 | missed |
| maximum \|delta\| from 0.5 to 20 GHz | at most 1 | 0.57833 |  | tt | 0.57833 | 0.57833 | met |
| minimum S21 with device mismatch, every sample | at least 9 | 9.6468 | dB | tt sample 7 | 9.6468 | met |
| maximum S11 over 3.1 to 10.6 GHz | at most -10 | -0.80064 | dB | tt | -0.80064 | -0.80064 | missed (stretch) |
