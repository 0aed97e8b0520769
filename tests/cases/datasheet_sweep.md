# Output and THD of the model against the carrier, made by `python3 -m model.records sweep` in 12 s

| corner | code | carrier / nominal | duty (%) | output (mV peak) | THD (dBc) |
|---|---|---|---|---|---|
| typ | 7 | 0.50 | 50 | 75.10 | -52.10 |
| typ | 7 | 1.00 | 50 | 150.20 | -45.00 |
| typ | 7 | 1.50 | 50 | 225.30 | -38.20 |
| typ | 7 | 1.00 | 45 | 149.00 | -44.10 |
| typ | 7 | 1.00 | 55 | 149.10 | -44.20 |
| slow | | | | failed | signoff sim failed at slow (exit 1) |
