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
| attenuator, open at x and then driven at x, in a sweep of its own from 10 kHz to 1 GHz | ratio to the drive and the admittance seen into x, with one unit's input admittance on the same grid for gm_in's load on x |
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

For THD and the third harmonic we run the same ladder in time with fixed-step RK4, 256 steps a
carrier period, and take the last 8 of 40 periods. The linear parts are the frequency model's at
4 MHz, each admittance split into a conductance and a capacitance. Each group's gm is the unit's DC
transfer (a ninth-order fit, scaled to the real part of the measured gm) plus a transcapacitance for
its imaginary part. Output conductance stays linear, so distortion from the output swing is not
modelled. The output's harmonics are kept as phasors.

The drive is the square carrier with 1 ns edges, summed from its first 100 harmonics (up to
400 MHz). Each harmonic is weighted by the measured x per volt of drive at its own frequency, which
is the attenuator's open ratio times Y / (Y + Yin), with Y the admittance into x and Yin that of
gm_in's two units. The front end has its own AC sweep at 100 points a decade, so the ladder keeps
its 1 to 20 MHz grid. Between points we interpolate log magnitude and phase in log f.

- The lowest point (10 kHz) stands for DC, which only a duty other than 50 % uses.
- Above 1 GHz the magnitude keeps its slope over the top tenth of a decade and the phase its top
  value. Only the edges of the drive reach there, and no harmonic of a 4 MHz carrier does. A front
  end cut off at 100 MHz and extended this way moves x by under 0.2 % of its peak (`tests/test_model.py`).

## Third-harmonic attribution

Any group can be made linear in the time model, so that its units keep only the fit's linear term
while every other group keeps its large-signal transfer. We compare the solutions by their
third-harmonic share, the third harmonic over the fundamental's magnitude and turned to the
fundamental's phase, so that a small shift of the fundamental does not rotate the third.

| share | solution |
|---|---|
| full | every group nonlinear |
| linear part | every group linear, with the measured front end |
| units' part | full less the linear part, as phasors |
| a group's share | full less the solution with that group alone made linear |

Each share is quoted as the rejection it would give alone (the square's own third-harmonic share at
the drive against it, in dB) and as its phase against the linear part, where 0 deg adds in phase.
The group shares add up to the units' part only while the units are weakly nonlinear, so the record
also gives their sum. The nine solutions of a corner run as one batch.

Note that a square at x passes through an odd law unchanged. gm_in's share therefore depends on how
far the front end rounds the carrier.

## Limits

- Noise is an estimate. Only each unit's output current noise and the attenuator's noise at x are
  summed, because the bias and cmfb noise is common mode.
- The bias share of the gm sigma is the difference of two 40-unit sample variances, so it carries
  the spread of that estimate.
- Mismatch draws change only gm. Offsets and output conductance keep their nominal values.
- The time model holds every admittance at its 4 MHz value, so its linear part at 12 MHz can differ
  from the frequency model's. The attribution record gives both.
- The front end is driven from 150 ohm with 1 ns edges in place of the two sg13g2_buf_4, and the
  10 fF wire loads at x are left out.
- Each group's large-signal transfer is a DC sweep with the outputs held, so distortion that
  depends on frequency or on the output swing is missing. At fast, where code 0000 leaves the
  units the least current against their signal, the model's rejection reads 2.5 dB above the
  transistors' (``make attribution``); at slow_cold and ss, -40 C, 1.32 V it is within 0.6 dB.

## Records

`python3 -m model.records yield|sweep|noise|attribution` runs the bench through `signoff sim` at the
corners it needs and writes a table (and for yield and noise a plot) under `doc/records/`, with the
command in the table's first line. The attribution record runs the model bench and the square bench
at fast, slow_cold and slow_cold_1v32, a crossing of slow_cold at 1.32 V (ss, -40 C, 1.32 V, wcs),
two simulations at a time. It solves the model at the nominal carrier (+/-vddd at the buffers) and
sets the transistors' h3_rej_db and output beside the model's.
