| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal gain | at least 10 | 21.879 | dB | slow_cold | 21.879 | 22.516 | met on the schematic |
| largest DC Vce error | at most 8 | 2.5 | % | fast_hot sample 2 | 0.95 | 2.5 | met on the schematic |
| standard deviation of S21 | at most 0.3 | 0.35 | dB | fast_hot, sigma of 3 samples | 0.18 | 0.35 | missed on the schematic |
| model against transistors | at most 0.5 |  | dB |  |  |  | not measured |
| saturated output power | at least 12 | 13.187 | dBm | tt | 13.187 | 13.187 | met on the schematic (stretch) |
| small-signal gain | at least 10 | 21.8 | dB | slow_cold | 21.8 | 23.1 | met |
| bias current | 15 to 17 | 15.5 | mA | slow_cold | 15.5 | 16.9 | met on the schematic |
