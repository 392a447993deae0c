| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| calibrated code for 40 fF | at most 0.2 | 0.0521 | fF | slow | 0.0299 | 0.0521 | met on the schematic |
| phase margin in amplification | at least 55 | 88.07 | deg | tt | 88.07 | 88.81 | met on the schematic |
| input-referred noise at 85 C | at most 0.15 | 0.1431 | fF rms | fast temp=85 | 0.1281 | 0.1431 | met on the schematic |
| ENOB of the model | at least 9.3 | 9.51 | bits | fast sample 1 | 9.51 | 9.75 | met on the schematic |
| stretch ENOB of the model | at least 9.8 | 9.51 | bits | fast sample 1 | 9.51 | 9.75 | missed on the schematic (stretch) |
| self-checking bench of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| comparator offset, mean and 3 sigma | at least -55, at most 55 | 15.2 | mV | tt, 3sigma of 3 samples | -12.1 | 15.2 | met on the schematic |
| calibrated code for 399.2 fF | at most 0.2 | 0.05896 | fF | slow | 0.05896 | 0.05896 | met on the schematic |
| smallest saturation margin | at least 100 | 122.4 | mV | slow | 122.4 | 150.1 | met on the schematic |
| highest output level | at least 1.45 | 1.383 | V | slow | 1.383 | 1.497 | missed on the schematic |
