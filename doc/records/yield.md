# Mismatch yield of the model at slow_cold, made by `python3 -m model.records yield` in 147 s

10000 draws (seed 20) holding code 14, the slow code. Each unit's gm error and the
bias's share common to every unit are drawn from the sigmas of the mismatch block run.

| figure | value |
|---|---|
| unit gm sigma, own part | 0.254 % |
| unit gm sigma, bias part (common) | 0.992 % |
| unit gm sigma, unit with its own bias | 1.024 % |
| peak without mismatch | 4.0737 MHz |
| transistor peak without mismatch | 4.0808 MHz |
| peak mean | 4.0734 MHz |
| peak sigma | 1.008 % |
| peak range | 3.9284 to 4.2109 MHz |
| worst loss | -0.332 dB |
| share within 4.00 MHz +/-6 % and loss within 2.0 dB | 1.0000 |
