| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LA gain | at least 18 | 21.5 | dB | ss | 21.5 | 22.5 | met on the schematic |
| Eye height | at least 70 | 91.9 | % | ss | 91.9 | 92.8 | met on the schematic |
| Total jitter, typical | at least 0, at most 0.25 | 0.043363 | UI | tt | 0.043363 | 0.043363 | met on the schematic |
| Settled modulation error at 2 mA | at least 0, at most 10 | 0.41 | % | tt | 0.36 | 0.41 | met on the schematic |
| Settled modulation error at 8 mA | at least 0, at most 10 | 1.4 | % | ss | 0.98 | 1.4 | met on the schematic |
| Offset, one sigma | at most 5 | 1.0224 | mV | tt, sigma of 5 samples | 1.0224 | 1.0224 | met on the schematic |
| Model rise against the transistors | at least 0, at most 15 | 4.21 | % | tt | 4.21 | 4.21 | met on the model |
| Input noise | at most 0.5 | 0.5213 | mV | ss | 0.0967 | 0.5213 | missed on the schematic (stretch) |
| Modulation error over mismatch, every sample | at least 0, at most 10 | 0.029 | % | tt sample 3 | 0.029 | 1.5175 | met on the schematic |
| Eye height at 1 mA modulation on 2 mA bias | at least 70 | 82.8 | % | ss | 82.8 | 84.8 | met on the schematic |
| OUT capacitance | at most 0.6 | 0.57 | pF | ss | 0.52 | 0.57 | met on the schematic |
| Mod DAC compliance | at most 0.3 | 0.31183 | V | ss | 0.25897 | 0.31183 | missed on the schematic |
| Model LA gain | at least 18 | 21.4 | dB | ss | 21.4 | 22.9 | met on the model |
| Boost step | at least 2 | 2.6457 | dB | ss | 2.6457 | 2.8176 | met on the schematic |
