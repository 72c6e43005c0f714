| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential DC gain, 1 pF on each output | at least 52 | 56.337 | dB | ss | 56.337 | 62.104 | met |
| input-referred offset, signed, one value per mismatch sample | at most 2 | 1.3025 | mV | tt, sigma of 40 samples | 1.3025 | 1.3025 | met |
| total current from VDD, bias and common-mode feedback included | at most 300 | 199.21 | uA | ff | 180.4 | 199.21 | met |
| common-mode to differential rejection at 1 kHz, every mismatch sample | at least 60 | 70.2 | dB | tt sample 2 | 70.2 | 88.1 | met (stretch) |
| differential output range within 6 dB of the mid-scale gain | at least 1 | 0.87 | Vpp | ss | 0.87 | 1.601 | missed (stretch) |
| whole column stage | at most 6000 | 13690 | um2 | the bounding box of cds_column | 13690 | 13690 | missed (stretch) |
| differential output change of one readout at gain x1 over the difference of the two samples | at least 0.98, at most 1.01 | 0.9908 |  | ss | 0.9908 | 0.9924 | met |
| distance of the output common mode from vocm after the last readout | at most 30 | 31.5 | mV | ss_cold | 1.2 | 31.5 | missed |
