# Third-harmonic attribution of the model, made by `python3 -m model.records attribution` in 1826 s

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
| fast | 0 | 1.32 | 174.65 | 170.71 | 35.28 | 37.78 | 44.00 | 43.76 | 39.88 dB at -79 deg |
| slow_cold | 14 | 1.08 | 129.15 | 126.48 | 42.13 | 41.94 | 48.69 | 48.58 | 39.91 dB at -134 deg |
| slow_cold_1v32 | 14 | 1.32 | 152.05 | 150.98 | 38.44 | 38.96 | 47.07 | 46.94 | 39.47 dB at -93 deg |

Each group's share:

| group | units | fast | slow_cold | slow_cold_1v32 |
|---|---|---|---|---|
| gm_in | 2 | 59.49 dB at +92 deg | 67.63 dB at +7 deg | 70.11 dB at +36 deg |
| gm_s | 1 | 66.32 dB at -102 deg | 70.98 dB at -170 deg | 71.28 dB at -138 deg |
| A1 | 4 | 49.72 dB at +88 deg | 51.16 dB at +48 deg | 50.60 dB at +80 deg |
| A2 | 2 | 57.32 dB at -171 deg | 56.83 dB at +131 deg | 55.68 dB at +165 deg |
| B1 | 5 | 64.01 dB at -77 deg | 62.16 dB at -172 deg | 65.45 dB at -129 deg |
| B2 | 10 | 41.10 dB at -71 deg | 41.02 dB at -120 deg | 40.43 dB at -82 deg |
| gm_L | 4 | 47.07 dB at -86 deg | 48.81 dB at -137 deg | 47.63 dB at -97 deg |
| sum of the groups | | 40.08 dB at -78 deg | 40.10 dB at -134 deg | 39.44 dB at -93 deg |
| largest | | B2 | B2 | B2 |

The sum of the groups differs from the units' part by what the groups' distortion does to each other.
