# Mismatch yield of the model at slow_cold, made by `python3 -m model.records yield` in 185 s

10000 draws (seed 20) holding code 14, the slow code. Each unit's gm error and the
bias's share common to every unit are drawn from the sigmas of the mismatch block run.

| figure | value |
|---|---|
| unit gm sigma, own part | 0.281 % |
| unit gm sigma, bias part (common) | 0.926 % |
| unit gm sigma, unit with its own bias | 0.968 % |
| peak without mismatch | 4.0135 MHz |
| transistor peak without mismatch | 4.0215 MHz |
| peak mean | 4.0134 MHz |
| peak sigma | 0.932 % |
| peak range | 3.8817 to 4.1383 MHz |
| worst loss | 0.614 dB |
| share within 4.00 MHz +/-6 % and loss within 2.0 dB | 1.0000 |
