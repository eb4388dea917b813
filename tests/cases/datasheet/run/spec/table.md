| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| midband transimpedance | at least 80 | 95.071 | dBohm | ff_cold | 95.071 | 102.27 | met on the schematic |
| input-referred noise | at most 0.7 | 0.30154 | uA rms | tt | 0.28771 | 0.30154 | met on the schematic |
| residual offset | at least -2, at most 2 | 0.0725 | uA | tt, 3sigma of 30 samples | -0.061 | 0.0725 | met on the schematic |
| code error over seeds | at most 1.5 | 0.69 | uA | tt sample 2 | 0.05 | 0.69 | met on the schematic |
| model against transistors | at most 10 | 6.1 | % | ss_hot | 3.2 | 6.1 | met on the schematic |
| self-checking bench | at most 0 |  | errors |  |  |  | not measured |
| deterministic jitter | at most 0.1 | 0.021 | UI | ff_cold | 0.013 | 0.021 | met on the schematic |
| level shift mismatch | at most 2.8 | 2.54 | mV | tt, sigma of 30 samples | 2.54 | 2.54 | met on the schematic |
