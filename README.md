# almpi

almpi is a 4 MHz fully differential gm-C filter for the excitation channel of an inductive
position-sensor interface, built at transistor level in IHP SG13G2 with sg13_lv MOS, rppd resistors
and cap_cmim capacitors. It turns the chip's square-wave carrier into a sine of 150 mV differential
peak for the coil driver, and it runs from 1.08 V to 1.32 V over -40 C to 125 C.

The filter is the low-pass pi matching network with 1:4 terminations and a loaded Q of 5 (virtual
resistance method), scaled by 1000 in impedance and by 1/12.5 in frequency. The inductor is a
gyrator, the terminations are transconductors fed back on their own node, and every transconductor
is one or more identical folded units of about 18 uS. A 4-bit code trims the rppd degeneration of
every unit and the constant-gm reference together. The gyrator is drawn (`layout/`) and every
figure is simulated with its extracted netlist.

```
 carrier_p -> buf_4 -+                 +------------------ filter ------------------+
                     +-> atten -> x -> | gm_in -> node 1 <--> gyrator <--> node 2 ---+-> outp/outn
 carrier_n -> buf_4 -+  (floating      |   gm_s    (C1)   (A, B, three   (C2)  gm_L |   (coil-driver
                         shunt)        |                   cmfbs, CL)               |    input, 1 pF a side)
 trim_code[3:0], trim_load, rst_n -> trim_latch -> t[3:0] to every unit and the bias  |
 bias (constant gm on the trimmed reference, start-up, vcm, cascode bias) -> vbn, vbp, vbpc, vcm
```

## Results

The figures below are from transistors, with the gyrator drawn, extracted (capacitance only) and
simulated in the filter, and every other block as a schematic with estimated wire loads. They come
from `signoff run signoff/almpi.toml` in a clean clone of the previous commit (run 1 below), except the square-carrier
figures at typical, which are from `signoff sim signoff/almpi.toml square --corner typ` after the
attenuator's shunt was reset for 150 mV (run 2). Run 1 still had the earlier shunt (output 139 mV
at typical), so its square-carrier figures at the other corners are for an output about 7 % smaller
than the circuit now gives. The worst corner is named. The corners are typ (tt, 1.2 V, 27 C), slow
(ss, 1.08 V, 125 C, wcs), fast (ff, 1.32 V, -40 C, bcs) and slow_cold (ss, 1.08 V, -40 C, wcs).

| row of the specification | limit | worst figure | where, run |
|---|---|---|---|
| peak frequency after trim | 3.76 to 4.24 MHz | 3.772 MHz (4.021 to 4.115 MHz elsewhere) | slow, run 1 |
| untrimmed insertion loss at the peak | at most 2.0 dB | 0.197 dB | slow, run 1 |
| attenuation at 12 MHz against the peak, after trim | at least 34 dB | 36.96 dB | slow_cold, run 1 |
| THD with the square carrier, after trim | at most -33 dBc | -42.48 dBc (stretch -40 dBc met) | fast, run 1 |
| mismatch yield at slow_cold, 40 samples holding the slow code | at least 0.95 | 1.00 (40 of 40, peaks 3.937 to 4.069 MHz, sigma 0.83 %) | slow_cold, run 1 |
| power from vdda, buffers excluded | at most 0.8 mW | 0.785 mW | typ, run 2 |
| trim range, code 0000 and 1111 against nominal gm | at most -20 %, at least +20 % | -20.80 %, +20.37 % | slow, run 1 |
| largest trim step | under 3 % | 2.935 % | slow_cold, run 1 |
| output fundamental, differential peak | 142.5 to 157.5 mV | 150.31 mV | typ, run 2 |
| third-harmonic rejection, square carrier in | at least 34 dB | 33.18 dB, missed (34.2 to 38.5 dB elsewhere) | fast, run 1 |
| common-mode loop phase margin, nodes 1, L, 2 | at least 45 deg | 54.1, 52.1, 74.5 deg | fast, run 1 |
| bias start-up after vdda settles (0.1 and 100 us ramps) | at most 10 us | 0.150 us | slow_cold, run 3 |
| attenuation at 8 MHz (stretch) | at least 24 dB | 24.90 dB | fast, run 1 |
| gyrator peak after trim, extracted (own configuration, DRC 0, LVS matched) | 3.76 to 4.24 MHz | 3.772 MHz (4.021 to 4.115 MHz elsewhere), SIGNOFF PASS | slow, run 4 |

Run 3 is `signoff sim signoff/almpi.toml startup` after the bench's live-current floor was lowered
(run 1 read 1000 us at slow_cold because the live bias, 12.4 uA, sat under the old floor). Run 4 is
`signoff run signoff/gyrator.toml` on the same cells.

The project's own rows, from the same runs:

| row | limit | worst figure | where, run |
|---|---|---|---|
| unit gm/go (printed, `trim.gm_go`) | budget 100 | 153 | slow, run 1 |
| vcm held under the carrier (ac, square) | within 10 mV | 0.002 mV, -2.47 mV | slow, run 1 |
| trim end room | at least 1.5 % | 1.36 %, missed | slow and slow_cold, run 1 |
| trim drift with the code held | within 3 % | -6.16 %, missed | slow, run 1 |
| headroom at the swing peaks, codes 0000 and 1111 | at least 50 mV | -92.3 mV, missed (PMOS cascode at code 1111) | slow, run 1 |

The power-up rows (output settled within 10 us of the supplies, node common modes within 50 mV
of vcm) are in `signoff/long/powerup.toml`, run by `make powerup` and not by CI, because one corner
takes 30 to 40 minutes with the extracted gyrator. Only its typical corner has been run on the
present circuit (run 5, `signoff sim` of the same powerup bench at typ from a copy of the configuration): the output
settles 3.5 us after the supplies, and nodes 1, L and 2 end -5.1, +0.3 and -0.9 mV from vcm.

Rows that are missed, and every part of the specification that is not built yet, are listed with
their reason in `signoff/pending`, which `make check` prints.

## Setting up and running

The project needs ngspice 45, Yosys with read_slang, KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3.11 with numpy, scipy, matplotlib, gdstk and pytest, a Python with KLayout's module in
`$PYTHON_EXE` (it renders the kit's PCells for the layout), and the sign-off command `signoff`. `signoff` judges every figure
against the specification's limits; only its last line `SIGNOFF PASS` means signed off, and the
project is at `SIGNOFF OPEN` while `signoff/pending` has rows.

On a fresh machine:

```
make square     # almpi with the square carrier at typical: output amplitude, THD, power
make check      # unit tests, then signoff run on every configuration in signoff/, then the open rows
```

`make square` searches the trim code at 27 C and 1.2 V, loads it through the trim latch, and
prints `vout_mv`, `thd_dbc`, `h3_rej_db` and `power_mw`. `make gds` draws the gyrator into
`build/gds/gyrator.gds`, and `make powerup` runs the power-up rows. `make check` is what CI runs.
Every bench now simulates the extracted gyrator. Run 1, with the power-up bench still inside it,
had run for 85 minutes on 8 cores when this was written, 45 of them in the power-up bench, which is
why that bench moved to `make powerup`. Without it a whole run is expected to take about an hour,
well over the 30 minutes aimed at.

## Contents

| path | contents |
|---|---|
| `cells/` | hand-written SPICE, one block a file: gm_unit, degeneration, cmfb, bias, atten, gyrator, filter, almpi |
| `layout/` | the gdstk script that draws the gyrator from the kit's PCells at the sizes in `cells/`, and its picture (`doc/gyrator_layout.png`) |
| `rtl/`, `logic/` | trim_latch in SystemVerilog, and its synthesis to sg13g2 cells as a SPICE netlist in `build/` |
| `design/` | the pi network and its integrated form (`pi.py`), and the gm/ID tables with their generator |
| `benches/` | testbenches: `ac`, `square`, `cmloop` and `powerup` run the whole filter or circuit, `headroom` one unit at the swing peaks, `trim` and `startup` are plain decks |
| `signoff/` | the sign-off configurations (`almpi.toml` for every row, `gyrator.toml` for the drawn gyrator), their copies of the locked limits, and the open rows |
| `doc/` | the design review table and the notes on design failures |
| `tests/` | pytest cases for the pi network, the measurement code, the benches' helpers and the trim latch netlist |

## Design notes

These points differ from the plan and are kept in the cells and benches:

- Every unit is folded. The NMOS pair drives PMOS cascodes whose sources sit about 0.25 V under
  vdd, and each output has an NMOS sink cascoded from vcm. A plain degenerated pair cannot pass the
  intrinsic gain of its own device (about 24 for sg13_lv nmos at L = 1 um), and the fold gives gm/go
  of 150 to 250. The input lag network of the first circuit is gone.
- The folding sources are split into a fixed part on vbp (about three quarters) and a
  common-mode part on the node's cmc. All three cmfbs sit in the gyrator and leave it on their own
  ports (`cm1_fb`, `cm2_fb`, `cml_fb`), which the filter joins to the load-gate nets. Nodes 1, L and
  2 carry 1.9, 1.5 and 1 pF a side to ground to slow their common-mode loops.
- The attenuator's shunt is one resistor across x, so vcm carries no current and is not buffered.
  vcm and the cascode bias vbpc come from the bias cell.
- The ladder capacitors are set with the extracted gyrator in the filter, and the typical mid code
  peaks near 4.13 MHz, so that the trim's end codes sit on either side of the corner spread.
- The trim search keeps the code whose peak at 27 C and 1.2 V is nearest 4.06 MHz, found by
  bisection (the peak rises with the code). With the code held the peak falls about 6 % at 125 C and
  rises about 3 % at -40 C.
- The two low trim bits are series segments at the centre of the degeneration and share a small
  resistor, so their steps stay equal; bits 2 and 3 are parallel legs.
