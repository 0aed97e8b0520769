# Model of errors and noise

The model is the three-node ladder of `design/pi.py` (nodes 1, L and 2) with every ideal number
replaced by one measured at the corner. It is solved as a nodal matrix per frequency in numpy, so a
response, 10,000 mismatch draws or a noise spectrum take seconds where the transistors take minutes.
All voltages and currents are differential, taken as (p - n) / 2 per volt across a pair.

## Block runs

The bench `model` (`benches/model.py`) finds the trim code with the same search as the ac bench and
then runs these blocks at the corner and the held code. Each unit has the bias and a cmfb of its own,
as in `benches/trim.sp`, and the cmfb senses the hold net, so its gates load no measured pin.

| run | what the model takes from it |
|---|---|
| unit, inputs driven and outputs held, then the reverse | y11, y12, y21 and y22 of one unit from 1 to 20 MHz, so the phase of gm is kept |
| unit, DC sweep of the differential input over +/-0.3 V | output current against input voltage, for the time model |
| extracted gyrator, each port driven in turn with the others held | its 3 x 3 admittance matrix: the in-place gm of A1, A2, B1 and B2, and each node's own loading, wiring included |
| every capacitor of `cells/filter.spice` and the coil-driver load, alone | its admittance at the corner, a floating one counted whole and a grounded one a quarter |
| attenuator, open at x and then driven at x | ratio to the drive and the admittance seen into x |
| .noise of one unit, without KLU | output current noise density, and again with the degeneration's rppd made noiseless |
| units with mismatch models (yield record, or a mismatch header) | sigma of a unit's own gm and of the share that the bias gives every unit |

Units outside the gyrator (gm_in, gm_s, gm_L) are schematic in the filter too, so they take the
unit's two-port. Inside the gyrator, each group's gm is the off-diagonal entry of the three-port less
the reverse feedthrough of the group that drives back, divided by the group's count. The rest of the
three-port stays in the matrix as fixed admittance.

## Figures

| figure | meaning |
|---|---|
| `peak_mhz`, `loss_db`, `atten12_db` | the model's response from x to the output at the held code, peaks by the rule of `benches/measure.py` |
| `transistor_peak_mhz` | the whole filter in AC at the same code, as the ac bench runs it |
| `peak_err_pct` | model peak against transistor peak, the `model_agreement` row |
| `rppd_noise_pct` | share of the unit's noise power at 4 MHz that goes when its rppd are made noiseless; the bench fails unless it is above zero |
| `noise_band_uv` | output noise in 3.5 to 4.5 MHz, an estimate from .noise |

## Time model

For THD we run the same ladder in time with fixed-step RK4, 256 steps a carrier period, and take the
last 8 of 40 periods. The linear parts are the frequency model's at 4 MHz, each admittance split into
a conductance and a capacitance. Each group's gm is the unit's DC transfer (a ninth-order fit, scaled
to the real part of the measured gm) plus a transcapacitance for its imaginary part. The drive is the
square carrier with 1 ns edges through a one-pole fit of the attenuator. Output conductance stays
linear, so distortion from the output swing is not modelled.

## Limits

- Noise is an estimate. Only each unit's output current noise and the attenuator's noise at x are
  summed, because the bias and cmfb noise is common mode.
- The bias share of the gm sigma is the difference of two 40-unit sample variances, so it carries
  the spread of that estimate.
- Mismatch draws change only gm. Offsets and output conductance keep their nominal values.

## Records

`python3 -m model.records yield|sweep|noise` runs the bench through `signoff sim` at the corners it
needs and writes a table and a plot under `doc/records/`, with the command in the table's first line.
