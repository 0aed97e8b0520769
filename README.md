# almpi

almpi is a 4 MHz fully differential gm-C filter for the excitation channel of an inductive
position-sensor interface, built at transistor level in IHP SG13G2 with sg13_lv MOS, rppd resistors
and cap_cmim capacitors. It turns the chip's square-wave carrier into a sine of 150 mV differential
peak for the coil driver, and it runs from 1.08 V to 1.32 V over -40 C to 125 C.

The filter is the low-pass pi matching network with 1:4 terminations and a loaded Q of 5 (virtual
resistance method), scaled by 1000 in impedance and by 1/12.5 in frequency. The inductor is a
gyrator, the terminations are transconductors fed back on their own node, and every transconductor
is one or more identical units of about 20 uS. A 4-bit code trims the rppd degeneration of every
unit and the constant-gm reference together.

```
 carrier_p -> buf_4 -+                 +------------------ filter ------------------+
                     +-> atten -> x -> | gm_in -> node 1 <--> gyrator <--> node 2 ---+-> outp/outn
 carrier_n -> buf_4 -+     (vcm tap)   |   gm_s    (C1)   (A, B, three   (C2)  gm_L |   (coil-driver
                                       |                   cmfbs, CL)               |    input, 1 pF a side)
 trim_code[3:0], trim_load, rst_n -> trim_latch -> t[3:0] to every unit and the bias  |
 bias (constant gm on the trimmed reference, start-up, vcm) -> vbn, vbp, vcm --------+
```

## Results

All figures are from transistor-level schematics (no layout yet), simulated by the signoff
configuration `signoff/almpi.toml` with `signoff run signoff/almpi.toml`; the worst corner is given.
The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 125 C, wcs), fast (ff, 1.32 V, -40 C, bcs)
and slow_cold (ss, 1.08 V, -40 C, wcs).

| row of the specification | limit | worst figure | where |
|---|---|---|---|
| peak frequency after trim | 3.76 to 4.24 MHz | 3.802 MHz | slow |
| untrimmed insertion loss at the peak | at most 2.0 dB | 2.262 dB, missed (0.19 to 0.97 dB elsewhere) | slow |
| attenuation at 12 MHz against the peak, after trim | at least 34 dB | 35.38 dB | fast |
| THD with the square carrier, after trim | at most -33 dBc | -44.76 dBc (stretch -40 dBc met) | fast |
| mismatch yield at slow_cold, 40 samples holding the slow code | at least 0.95 | 1.00 | slow_cold |
| power from vdda, buffers excluded | at most 0.8 mW | 0.552 mW | typ |
| trim range, code 0000 and 1111 against nominal gm | at most -20 %, at least +20 % | -20.94 %, +20.48 % | slow |
| largest trim step | under 3 % | 2.954 % | slow_cold |
| output fundamental, differential peak | 142.5 to 157.5 mV | 146.54 mV | typ |
| third-harmonic rejection, square carrier in | at least 34 dB | 33.25 dB, missed (34.1 to 35.5 dB elsewhere) | fast |
| common-mode loop phase margin, nodes 1, L, 2 | at least 45 deg | 51.2, 54.4, 53.0 deg | fast |
| bias start-up after vdda settles (0.1 and 100 us ramps) | at most 10 us | 0.37 us | slow, 0.1 us ramp |
| attenuation at 8 MHz (stretch) | at least 24 dB | 23.09 dB, missed | typ |
| vcm shift under the attenuator load (own rows) | within 10 mV | -0.63 mV (ac), -4.07 mV (square) | slow |

Rows that are missed, and every part of the specification that is not built yet, are listed with
their reason in `signoff/pending`, which `make check` prints.

## Setting up and running

The project needs ngspice 45, Yosys with read_slang, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11
with numpy, scipy and pytest, and the sign-off command `signoff`. `signoff` judges every figure
against the specification's limits; only its last line `SIGNOFF PASS` means signed off, and the
project is at `SIGNOFF OPEN` while `signoff/pending` has rows.

On a fresh machine:

```
make square     # almpi with the square carrier at typical: output amplitude, THD, power
make check      # unit tests, then signoff run on every configuration in signoff/, then the open rows
```

`make square` searches the trim code at 27 C and 1.2 V, loads it through the trim latch, and
prints `vout_mv`, `thd_dbc`, `h3_rej_db` and `power_mw`. `make check` is what CI runs; a whole
run took about 11 minutes on 8 cores.

## Contents

| path | contents |
|---|---|
| `cells/` | hand-written SPICE, one block a file: gm_unit, degeneration, cmfb, bias, atten, gyrator, filter, almpi |
| `rtl/`, `logic/` | trim_latch in SystemVerilog, and its synthesis to sg13g2 cells as a SPICE netlist in `build/` |
| `design/` | the pi network and its integrated form (`pi.py`), and the gm/ID tables with their generator |
| `benches/` | testbenches: `ac` and `square` search the trim code and run the whole filter, `trim`, `cmloop` and `startup` are plain decks |
| `signoff/` | the sign-off configuration, its copy of the locked limits, and the open rows |
| `doc/` | the design review table and the notes on design failures |
| `tests/` | pytest cases for the pi network, the measurement code, the benches' helpers and the trim latch netlist |

## Design notes

These points differ from the plan and are kept in the cells and benches:

- Each unit has an rppd and MIM lag network ahead of its input pair. No cascode fits in 1.08 V, and
  the NMOS pair leaves about 1.2 uS of output conductance a unit. The lag cancels the loss that
  this costs, and since it is a ratio of passives it follows the ladder when the trim moves.
- The PMOS loads are split into a fixed half, mirrored from the bias (port vbp), and a common-mode
  half driven by the node's cmfb. All three cmfbs sit in the gyrator, and cm1 and cm2 come out for
  gm_in, gm_s and gm_L.
- The trim search keeps the code whose peak at 27 C and 1.2 V is nearest 4.06 MHz, not 4.00 MHz,
  because with the code held the peak falls about 5.7 % at 125 C and rises about 1.5 % at -40 C.
- The two low trim bits are series segments at the centre of the degeneration and share a small
  resistor, so their steps stay equal; bits 2 and 3 are parallel legs.
