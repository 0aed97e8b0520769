# Third-harmonic attribution of the model, made by `python3 -m model.records attribution` in 1914 s

The model's ladder in time with the nominal carrier (+/-vddd at the buffers) through the measured
front end, solved with every unit group nonlinear, with every group linear, and with each group alone
made linear. A share is the output's third harmonic over its fundamental, turned to the fundamental's
phase. The units' part is the full share less the linear one, and a group's share is the full share
less the share with that group linear. Each is given as the rejection it would give alone, and its
phase against the linear part (0 deg adds in phase). The transistors' figures are the square bench's
at the same corner.

slow_cold_1v32 is ss, -40 C, 1.32 V, wcs: `signoff sim` at slow_cold with --at vdd=1.32 and --at vddd=1.32.

| corner | code | carrier (V) | output, transistors (mV) | output, model (mV) | rejection, transistors (dB) | rejection, model (dB) | linear part (dB) | linear part, frequency model (dB) | units' part |
|---|---|---|---|---|---|---|---|---|---|
| fast | 0 | 1.32 | 156.92 | 154.38 | 32.64 | 33.92 | 36.28 | 36.05 | 46.38 dB at -4 deg |
| slow_cold | 14 | 1.08 | 145.54 | 139.34 | 32.94 | 35.36 | 37.82 | 37.71 | 47.34 dB at -14 deg |
| slow_cold_1v32 | 14 | 1.32 | 176.45 | 167.62 | 30.56 | 32.33 | 36.20 | 36.07 | 39.75 dB at +41 deg |

Each group's share:

| group | units | fast | slow_cold | slow_cold_1v32 |
|---|---|---|---|---|
| gm_in | 2 | 70.77 dB at +160 deg | 79.39 dB at +119 deg | 66.47 dB at -151 deg |
| gm_s | 1 | 74.35 dB at -100 deg | 68.53 dB at -137 deg | 70.94 dB at -91 deg |
| A1 | 4 | 50.21 dB at +118 deg | 44.30 dB at +123 deg | 43.85 dB at +140 deg |
| A2 | 2 | 61.99 dB at -179 deg | 53.25 dB at +169 deg | 55.20 dB at -179 deg |
| B1 | 5 | 59.19 dB at +82 deg | 53.83 dB at +122 deg | 50.28 dB at +109 deg |
| B2 | 10 | 45.51 dB at -23 deg | 41.20 dB at -37 deg | 40.46 dB at +8 deg |
| gm_L | 4 | 50.85 dB at -44 deg | 47.93 dB at -58 deg | 46.68 dB at -18 deg |
| sum of the groups | | 46.79 dB at -4 deg | 51.40 dB at -35 deg | 41.41 dB at +48 deg |
| largest | | B2 | B2 | B2 |

The sum of the groups differs from the units' part by what the groups' distortion does to each other.
