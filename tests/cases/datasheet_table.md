| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at 2 kHz, typical | at least -0.5, at most 0.5 | 0.0334 | dB | tt | 0.0334 | 0.0334 | met |
| gain at 2 kHz | at least -0.5, at most 0.5 | 0.036 | dB | ff_cold | 0.0269 | 0.036 | met |
| attenuation at 5 kHz below the passband | at least 32 | 37.611 | dB | ss_hot | 37.611 | 37.83 | met |
| passband ripple 100 to 3400 Hz, model with the corner's block parameters | at most 0.15 | 0.0906 | dB | ff_hot | 0.0884 | 0.0906 | met |
| output offset after trim, model with mismatch offsets | at most 8 | 3.6495 | mV | ff_cold sample 1 | 0.0415 | 3.6495 | met |
| output offset before trim, model with mismatch offsets | no limit | 1.2392 | mV | tt sample 1 | 1.2392 | 12.243 | measured (stretch) |
| wake-up from power-down release, transistors without mismatch | at most 20 | 3.372 | us | ss_cold | 1.587 | 3.372 | met |
| active supply current | at most 260 | 198.75 | uA | tt | 198.75 | 198.75 | met |
| power-down supply current at 125 C, fast corner | at most 10 | 3.146 | uA | ff_hot | 3.146 | 3.146 | met |
| output noise 100 to 3400 Hz, estimated from .noise | at most 100 |  | uV |  |  |  | not measured (stretch) |
| wake-up including calibration, model | at most 15 | 13.017 | ms | tt | 13.017 | 13.017 | met (stretch) |
| phase margin of each OTA with its switched load | at least 60 | 67.501 | deg | ff_hot | 67.501 | 121.3 | met |
| gain at 2 kHz within half the specification's band | at least -0.25, at most 0.25 | 0.036 | dB | ff_cold | 0.0269 | 0.036 | met |
| comparator input offset with transistor mismatch | at most 1 | 0.5803 | mV | ss_cold, sigma of 20 samples | 0.55225 | 0.5803 | met |
| BIAS_OK trip point in per cent of the final bias current | at least 50, at most 95 | 88.4 | % | ff_cold | 71.2 | 88.4 | met |
| trim step at OUT | no limit | 2.41 | mV | tt | 1.98 | 2.41 | measured |
| comparator decision held until the next strobe | at least 1 | 0 |  | ss_hot | 0 | 1 | not met |
