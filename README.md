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
 carrier_n -> buf_4 -+  (two RC        |   gm_s    (C1)   (A, B, three   (C2)  gm_L |   (coil-driver
                         poles)        |                   cmfbs, CL)               |    input, 1 pF a side)
 trim_code[3:0], trim_load, rst_n -> trim_latch -> t[3:0] to every unit and the bias  |
 bias (constant gm on the trimmed reference, start-up, vcm, cascode bias) -> vbn, vbp, vbpc, vcm
```

## Results

The figures below are from transistors, with the gyrator drawn, extracted (capacitance only) and
simulated in the filter, and every other block as a schematic with estimated wire loads. They come
from run 37, `.ci/run` on a clean clone of commit 6628fe5 (later commits change documents only), which runs `make check` (the test command below) and with it `signoff run` on both
configurations. The worst corner is named. The corners
are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 125 C, wcs), fast (ff, 1.32 V, -40 C, bcs) and
slow_cold (ss, 1.08 V, -40 C, wcs). The datasheet gives min, typical and max for every row.

| row of the specification | limit | worst figure | where |
|---|---|---|---|
| peak frequency after trim | 3.76 to 4.24 MHz | 3.828 MHz (4.081 to 4.108 MHz elsewhere) | slow |
| untrimmed insertion loss at the peak | at most 2.0 dB | -0.11 dB (the peak stands 0.11 to 0.30 dB above the prototype's) | slow |
| attenuation at 12 MHz against the peak, after trim | at least 34 dB | 36.10 dB | fast |
| THD with the square carrier, after trim | at most -33 dBc | -44.75 dBc (stretch -40 dBc met) | fast |
| mismatch yield at slow_cold, 40 samples holding the slow code | at least 0.95 | 1.00 (40 of 40, peaks 4.011 to 4.147 MHz, sigma of the peak 0.78 %) | slow_cold |
| power from vdda, buffers excluded | at most 0.8 mW | 0.786 mW | typ |
| trim range, code 0000 and 1111 against nominal gm | at most -20 %, at least +20 % | -20.78 %, +20.35 % | slow |
| largest trim step | under 3 % | 2.932 % | slow_cold |
| output fundamental, differential peak | 142.5 to 157.5 mV | 150.00 mV | typ |
| third-harmonic rejection, square carrier in | at least 34 dB | 35.28 dB (42.13, 43.14 and 50.80 dB at slow_cold, typ and slow) | fast |
| common-mode loop phase margin, nodes 1, L, 2 | at least 45 deg | 53.5, 51.2, 74.3 deg, taken at code 1000 at every corner, not at the held code (the margins move with the code by several degrees) | fast |
| bias start-up after vdda settles (0.1 and 100 us ramps), code 1000, under the filter's load | at most 10 us | 4.78 us (2.91 to 3.74 us at the other corners, 0 us after the 100 us ramp) | slow |
| attenuation at 8 MHz (stretch) | at least 24 dB | 24.14 dB | fast |
| gyrator peak after trim, extracted (own configuration, DRC 0, LVS matched) | 3.76 to 4.24 MHz | 3.828 MHz (4.081 to 4.108 MHz elsewhere), SIGNOFF PASS | slow |
| model peak against the transistors, same corner and code | within 2 % | +0.30 % (-0.27 to +0.09 % elsewhere) | fast |
| trim latch testbench failures, outputs unknown after reset | 0, 0 | 0, 0 | Icarus |
| routed trim_latch: setup and hold slack at slow and fast with a 5 % derate, violations | at least 0 ns, 0 ns, at most 0 | 14.84 ns, 0.33 ns, 0 | OpenROAD |

The project's own rows, from the same run:

| row | limit | worst figure | where |
|---|---|---|---|
| unit gm/go (printed, `trim.gm_go`) | budget 100 | 153 | slow |
| the model's loss at the held code (`model.loss_db`) | at most 2.0 dB | 0.41 dB | fast |
| vcm held (ac against the bias alone, square) | within 10 mV | 0.49 mV, 0.79 mV | fast, fast |
| output envelope over the square bench's window (`square.settle_pct`) | at most 0.2 % | 0.018 % | slow_cold |
| trim end room | at least 1.5 % | 1.60 % (3.02 % at slow and slow_cold) | fast |
| trim drift with the code held | within 3 % | -6.27 %, missed | slow |
| headroom at the swing peaks, codes 0000 and 1111 | at least 50 mV | -92.7 mV, missed (PMOS cascode at code 1111) | slow |
| bias start-up from codes 0000, 0111 and 1110, each at every corner (`bias_startup_held`) | at most 10 us | 4.86 us (code 0000) | slow |

All four planted faults were caught in run 37 (below). `signoff/gyrator.toml` ended SIGNOFF PASS,
and `signoff/almpi.toml` SIGNOFF OPEN, because the drift and headroom rows stand on the pending
list. Run 37 took 13 min 38 s (818 s) on 8 cores, with the 32 start-up runs of the loaded bias and
no results shared between benches, and printed the same figures as run 36 (715 s, commit 9f9b5ea,
with the store that served one search to several benches).
Run 30, the same on commit ffcfade before the start-up change, took 20 min 26 s (1226 s), and
run 29, on commit 6b9b0c2, 19 min 37 s (1177 s) with the same figures to the last digit. Run 27,
the same on an earlier commit, took
35 min 20 s, mostly in the 40 mismatch samples of the ac bench, and the CI of the next commit,
where a sample ran only the held code and the model bench solved the gyrator's operating point
once, 32 min 17 s (Design failures, CI time).

The power-up rows (the output settled to within 5 % of its final amplitude, after a 5 us supply
ramp, with code 1000 loaded, within 10 us of the supplies, and node common modes within 50 mV of
vcm) are in `signoff/long/powerup.toml`, run by `make powerup` and not by CI, because one corner
takes about 12 minutes with the extracted gyrator. Run 34, `signoff run -j 4
signoff/long/powerup.toml` (the command of `make powerup` on four cores) on the circuit of this
commit, met them at every corner:

| corner | output within 5 % of its final amplitude, after the supplies | node 1, L, 2 common mode against vcm |
|---|---|---|
| typ | 2.25 us | -3.7, +1.3, +0.3 mV |
| slow | 4.75 us | -0.2, -6.2, -4.8 mV |
| fast | 0.25 us | -17.5, -4.7, -7.3 mV |
| slow_cold | 2.5 us | +17.4, +13.5, +14.1 mV |

The bias start-up sets most of these times. The bias lines carry the gates of every unit and cmfb
slice, about 25 pF on vbp, 60 pF on vbn and 7 pF on vbpc, and three start-up devices charge them
until the core conducts (Design failures, Bias start-up under the filter's load).

### Crossed corners

The whole circuit's benches (ac, square, cmloop) and the shortest bench of each block (trim,
start-up, headroom) were also run at corners that cross the specification's ranges: ff at 1.08 V
and 125 C with bcs passives (fast_hot_low), ff at 1.32 V and -40 C with wcs passives (fast_wcs), ss
at 1.08 V and 125 C with bcs passives (slow_bcs), ss at 1.32 V and 125 C (slow_hot_high), and
-40 C at 1.32 V for ss and tt with bcs and with wcs passives (cold_high_ss_bcs and so on). Run 26
is `signoff run -j 6 signoff/long/crossed.toml`, the command of `make crossed` on six cores, on
the circuit of commit 4e97b65, before the start-up devices went into the bias. Those devices are
off once the core runs. Run 26 ended SIGNOFF OPEN with these misses, each on the pending list:

| row | worst figure | where |
|---|---|---|
| third-harmonic rejection, at least 34 dB | 32.67 dB and 33.79 dB, missed (38.44 dB and more elsewhere) | cold_high_ss_bcs, cold_high_tt_bcs |
| trim range, code 1111, at least +20 % | +19.97 %, missed | fast_hot_low |
| headroom at the swing peaks, at least 50 mV | -126.0 mV and -78.7 mV, missed (PMOS cascodes at code 1111) | slow_bcs, fast_hot_low |
| attenuation at 8 MHz (stretch, gates nothing) | 23.36 dB and 23.75 dB, missed | cold_high_tt_bcs, cold_high_ss_bcs |

Every other row held at every crossing: the peak after trim from 3.833 to 4.231 MHz, the untrimmed
loss at most -0.07 dB, 35.45 dB at 12 MHz, THD -42.17 dBc at worst, common-mode margins of 47.98 deg
(node L at cold_high_ss_bcs) and more, taken at code 1000 at every corner, not at the held code
(the margins move with the code by several degrees), and the output settled within 0.071 %. The
datasheet gives the output and rejection at every corner and crossing. Run 35, `signoff sim
signoff/long/crossed.toml startup` at every crossing on the circuit of this commit, gave the bias
start-up under the filter's load within 5.42 us (fast_hot_low, code 0000) from codes 0000, 1000
and 1111 and both ramps.

### Third harmonic

`make attribution` (run 23) solves the model's time solution at fast, slow_cold and ss, -40 C,
1.32 V with each unit group made linear in turn (`doc/records/attribution.md`). B2 makes the
largest share of the units' third harmonic at all three, then gm_L and A1. With the two-pole front
end the ladder's own part lies 44.0 to 48.7 dB down there and the units' part (39.5 to 39.9 dB)
sets the rejection. The model reads 2.5 dB above the transistors at fast, because its units'
transfers are DC sweeps with the outputs held.

### Layout

![The drawn gyrator: 21 units in two rows facing the port channel, and the seven cmfb slices at the right](doc/gyrator_layout.png)

The gyrator is 740.1 um by 405.7 um (`make gds`). The picture is drawn from the GDS by
`layout/picture.py` (`make picture`). Each unit has its input pair as a 2 x 2 common-centroid quad
with dummies, its trim legs stacked at the end away from the channel, and its gate resistors next to
the channel.

Rows that are missed, and every part of the specification that is not built yet, are listed with
their reason in `signoff/pending`, which `make check` prints.

## Setting up and running

The project needs ngspice 45, Yosys with read_slang, Icarus Verilog 13, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME` (ihp-sg13g2 platform), KLayout, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3.11 with numpy, scipy, matplotlib, gdstk and pytest, a Python with KLayout's
module in `$PYTHON_EXE` (it renders the kit's PCells for the layout), and the sign-off command
`signoff`. `signoff` judges every figure against the specification's limits. Only its last line
`SIGNOFF PASS` means signed off, and the project is at `SIGNOFF OPEN` while `signoff/pending` has
rows.

On a fresh machine:

```
make square     # almpi with the square carrier at typical: output amplitude, THD, power
make check      # unit tests, then signoff run on every configuration in signoff/, then the open rows
```

`make square` searches the trim code at 27 C and 1.2 V, loads it through the trim latch, and
prints `vout_mv`, `thd_dbc`, `h3_rej_db`, `power_mw` and `settle_pct`. The transient starts with
the latch open on the held code, so the bias starts there, and the FFT takes four periods from
3 us, over which the output's fundamental must move by no more than 0.2 % (`settle_pct`). `make check` is what CI runs, and it runs
the two configurations side by side. Other targets:

| target | what it does |
|---|---|
| `make gds` | draws the gyrator into `build/gds/gyrator.gds` |
| `make picture` | draws `doc/gyrator_layout.png` from that GDS |
| `make logic` | the trim latch's self-checking testbench and reset test in Icarus |
| `make flow` | trim_latch through the stock OpenROAD flow in `build/flow`, with slack at slow and fast |
| `make powerup` | the power-up rows at every corner (about 12 minutes a corner) |
| `make crossed` | the whole circuit's benches and the trim, start-up and headroom benches at the crossed corners (`signoff/long/crossed.toml`) |
| `make attribution` | the model's third-harmonic share of each unit group at fast, slow_cold and ss, -40 C, 1.32 V, beside the square bench's rejection |
| `make curves` | the datasheet's response and peak-against-code records at every corner, from transistors |
| `make yield` | the model's 10,000 mismatch draws at slow_cold, holding the slow code |
| `make sweep` | the model's output and THD against carrier amplitude and duty cycle, every corner |
| `make noise` | the model's output noise at typ and slow, an estimate from .noise |
| `make plots` | the datasheet's pictures from `doc/records`, naming any record that is missing |

The records of `make curves`, `make yield`, `make sweep`, `make attribution` and `make noise` are committed in
`doc/records`, each with the command that made it on its first line. The datasheet and the notes
on the model (Model of errors and noise) are in `doc/`.

### Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project. It must turn a passing
item into a failing one.

| fault | slip | caught by |
|---|---|---|
| `cmfb_polarity` | the cmfb diode takes its current from the output sense transistors, so every common-mode loop turns positive | `spec:cm_loop_node2` in `signoff/almpi.toml`, after `make gds` redraws the gyrator |
| `live_dummies` | the common-centroid dummies keep the terminals of the device they flank | `lvs` in `signoff/gyrator.toml` |
| `reset_bit_order` | the reset code is written onto the outputs in reverse bit order (0001 for 1000) | `spec:logic_bench` in `signoff/almpi.toml` |
| `cascode_bias_sink` | the sink under the cascode bias diode is given twice its width, which drops vbpc and raises every unit's output conductance about eightfold at slow | `spec:model_loss` (the model's own loss at the held code) in `signoff/almpi.toml`, at slow |

## Contents

| path | contents |
|---|---|
| `cells/` | hand-written SPICE, one block a file: gm_unit, degeneration, cmfb, bias, atten, gyrator, filter, almpi |
| `layout/` | the gdstk script that draws the gyrator from the kit's PCells at the sizes in `cells/`, and its picture (`doc/gyrator_layout.png`) |
| `rtl/`, `logic/` | trim_latch in SystemVerilog, its synthesis to sg13g2 cells as a SPICE netlist in `build/`, its testbench and reset test, its SDC, and the OpenROAD flow script (`logic/flow.sh`, settings in `logic/flow/`) |
| `design/` | the pi network and its integrated form (`pi.py`), and the gm/ID tables with their generator |
| `model/` | the model of errors and noise: the ladder from measured block admittances, its time model, and the records |
| `benches/` | testbenches: `ac`, `square`, `cmloop`, `curves` and `powerup` run the whole filter or circuit, `model` the block runs and the model, `headroom` one unit at the swing peaks, `logic` and `flow` the trim latch, `startup` the bias from zero under the filter's load, and `trim` is a plain deck |
| `signoff/` | the sign-off configurations (`almpi.toml` for every row, `gyrator.toml` for the drawn gyrator, `long/` for the power-up rows and the curves), their copies of the locked limits, and the open rows |
| `doc/` | the datasheet, the model notes, the design review table, the notes on design failures, the records and the pictures |
| `tests/` | pytest cases for the pi network, the model, the measurement code, the benches' helpers, the datasheet scripts and the trim latch netlist; planted faults in `tests/faults/` |

## Design notes

These points differ from the plan and are kept in the cells and benches:

- Every unit is folded. The NMOS pair drives PMOS cascodes whose sources sit about 0.25 V under
  vdd, and each output has an NMOS sink cascoded from vcm. A plain degenerated pair cannot pass the
  intrinsic gain of its own device (about 24 for sg13_lv nmos at L = 1 um), and the fold gives gm/go
  of 153 to 322 on the trim bench over the four corners (run 37). The input lag
  network of the first circuit is gone; a single 10 kohm rppd into each gate now lags every unit
  about 0.5 deg, which cancels the lead that the drawn trim legs' wiring adds to the gyrator's
  units.
- The folding sources are split into a fixed part on vbp (about three quarters) and a
  common-mode part on the node's cmc. All three cmfbs sit in the gyrator and leave it on their own
  ports (`cm1_fb`, `cm2_fb`, `cml_fb`), which the filter joins to the load-gate nets. Nodes 1, L and
  2 carry 1.9, 1.5 and 1 pF a side to ground to slow their common-mode loops.
- The attenuator is two RC sections of rppd and cap_cmim (60 kohm arms into 250 fF across the
  pair, then 140 kohm arms into the shunt and 415 fF across x), which put two real poles near 5.6
  and 9 MHz at typical. They take 9.5 dB more off the carrier's third harmonic than off its
  fundamental at typical (7.7 dB with bcs passives, 10.8 dB with wcs), because the ladder alone
  passes the square's third harmonic only about 36 dB down at the cold corners. The shunt is one
  floating resistor across x, so vcm carries no current and is not buffered. vcm and the cascode
  bias vbpc come from the bias cell.
- The ladder capacitors are set with the extracted gyrator in the filter, and the typical mid code
  peaks near 4.16 MHz, so that the trim's end codes sit on either side of the corner spread. The
  fast corner holds code 0000, whose peak at 27 C lies 1.60 % under the search target (run 37). At
  more than about 1.8 % the search would take code 0001 there, and the +3 % drift at -40 C would
  carry the held peak past 4.24 MHz (Design failures, Split trim legs on the drawn unit).
- The trim search keeps the code whose peak at 27 C and 1.2 V is nearest 4.06 MHz. It runs the
  end codes first, then reads the next code off the two codes around the target and runs it with
  its neighbours, until the target lies between adjacent codes. With
  the code held the peak falls about 6 % at 125 C and rises about 3 % at -40 C.
- A cold operating point of the filter with the extracted gyrator takes about 900 Newton
  iterations of gmin stepping (some 15 s), and ngspice repeats it before every analysis. The ac,
  cmloop and trim-search decks therefore solve one operating point first and include its node
  voltages as `.nodeset` lines, which brings each later one down to a few iterations. A nodeset is
  released once the solution converges, so the figures do not move: `signoff sim` of ac at typ
  and slow, and of cmloop and square at typ, printed the same figures as before to the last digit.
  Those decks and the square carrier's transient use KLU, which is kept out of any deck that runs
  `.noise`. The trim search runs each round in one ngspice session, and takes the next anchor's
  operating point in the run that found it. Every bench runs its own search. A mismatch sample of
  the ac bench runs the held code alone, from its own cold operating point, because only its `pass`
  is judged. It runs no search and holds the code that `signoff/almpi.toml` declares on the bench's
  command line (`--sample-code slow_cold=14`), and the nominal slow_cold run stops the bench if its
  own search finds another code.
- The square bench solves its operating point with the trim latch open on the held code, so the
  bias starts there. A code loaded later takes microseconds to charge the unit gates on vbp and
  vbn, and the envelope then still moved by 1.6 % over the FFT window.
- The two low trim bits are series segments at the centre of the degeneration and share a small
  resistor, so their steps stay equal; bits 2 and 3 are parallel legs, each split 1/6, 2/3, 1/6
  with its two switches between the pieces, so that an open leg leaves a sixth hanging on each
  source whose capacitance matches the lead of a closed leg, and every code has about the same
  phase.
