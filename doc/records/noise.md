# Output noise of the model, made by `python3 -m model.records noise` in 420 s

This is an estimate from .noise: each unit's output current noise density and the attenuator's
noise at x, from the block runs at the corner, summed as powers through the model's ladder.
Common-mode noise (bias, cmfb) is left out, because it does not reach the differential output.

| corner | code | density at 4 MHz (nV/rtHz) | in 3.5 to 4.5 MHz (uV rms) | units' share | rppd share of unit noise |
|---|---|---|---|---|---|
| typ | 7 | 201.8 | 189.3 | 98.5 % | 10.9 % |
| slow | 14 | 242.6 | 218.6 | 98.6 % | 11.3 % |
