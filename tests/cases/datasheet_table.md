| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 2 kHz | at least -0.5, at most 0.5 | 0.036 | dB | ff_cold | 0.0269 | 0.036 | met on the schematic |
| output offset before trim, model with mismatch offsets | no limit |  | mV |  |  |  | not measured (stretch) |
| comparator input offset with transistor mismatch | at most 1 | 0.5803 | mV | ss_cold, sigma of 20 samples | 0.55225 | 0.5803 | met on the schematic |
