almpi datasheet
===============

almpi is a 4 MHz fully differential gm-C filter for the excitation channel of an inductive
position sensor. It takes the chip's square-wave carrier and delivers a sine of 150 mV
differential peak to the coil driver's input. It is built at transistor level in IHP SG13G2 with
sg13_lv MOS, rppd resistors and cap_cmim capacitors, and runs from 1.08 V to 1.32 V over -40 C to
125 C.

The filter is the low-pass pi matching network with 1:4 terminations and a loaded Q of 5, scaled
to 4 MHz and built from one transconductor unit of 20 uS nominal. The inductor is a gyrator, and
both terminations are units fed back on their own node. A 4-bit code trims every unit and the
bias reference together, so the peak moves with the code while Q and the termination ratio stay
fixed. The gyrator is drawn, and every figure on the whole filter is simulated with its extracted
netlist (``doc/gyrator_layout.png``).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - Pin
     - Direction
     - Supply
     - Function
   * - ``carrier_p``, ``carrier_n``
     - input
     - vddd
     - square-wave carrier at 4 MHz, in antiphase, each into an sg13g2_buf_4
   * - ``trim_code0`` to ``trim_code3``
     - input
     - vddd
     - trim code, ``trim_code0`` is the least significant bit
   * - ``trim_load``
     - input
     - vddd
     - the trim latch is transparent while ``trim_load`` is high and holds the code when it is low
   * - ``rst_n``
     - input
     - vddd
     - active-low reset of the trim latch to code 1000
   * - ``outp``, ``outn``
     - output
     - vdda
     - differential sine, 150 mV peak at typical, into the coil driver (1 pF a side)
   * - ``vdda``
     - supply
     -
     - filter, bias and attenuator, 1.08 V to 1.32 V
   * - ``vddd``
     - supply
     -
     - carrier buffers and trim latch, same range as vdda
   * - ``vss``
     - ground
     -
     - common ground

Block diagram
-------------

::

    carrier_p -> buf_4 -+                 +------------------ filter ------------------+
                        +-> atten -> x -> | gm_in -> node 1 <--> gyrator <--> node 2 ---+-> outp/outn
    carrier_n -> buf_4 -+  (two RC        |   gm_s    (C1)   (A, B, three   (C2)  gm_L |   (coil-driver
                            poles)        |                   cmfbs, CL)               |    input, 1 pF a side)
    trim_code[3:0], trim_load, rst_n -> trim_latch -> t[3:0] to every unit and the bias  |
    bias (constant gm on the trimmed reference, start-up, vcm, cascode bias) -> vbn, vbp, vbpc, vcm

Operation
---------

The two buffers swing between vss and vddd. The attenuator is two RC sections of rppd and
cap_cmim: 60 kohm arms into 250 fF across the pair, then 140 kohm arms into a floating shunt of
60.9 kohm and 415 fF across x. With gm_in's gates this places two real poles near 5.6 and 9 MHz at
typical, and the square reaches x with its third harmonic 9.5 dB lower against its fundamental
(7.7 dB with bcs passives, 10.8 dB with wcs). The ratio is set so that the output is 150 mV at
typical. Since the poles move with the passives, the output is larger with bcs passives and
smaller with wcs. x takes the carrier's mean as its common mode, and vcm carries no current.

The filter holds 28 identical folded units:

.. list-table::
   :header-rows: 1

   * - Group
     - Input
     - Output
     - Units
     - Sign
   * - gm_in
     - x
     - node 1
     - 2
     - \+
   * - gm_s
     - node 1
     - node 1
     - 1
     - \-
   * - A1
     - node 1
     - node L
     - 4
     - \+
   * - A2
     - node 2
     - node L
     - 2
     - \-
   * - B1
     - node L
     - node 1
     - 5
     - \-
   * - B2
     - node L
     - node 2
     - 10
     - \+
   * - gm_L
     - node 2
     - node 2
     - 4
     - \-

Each unit is an NMOS pair with rppd degeneration and a 10 kohm rppd into each gate, folded into
PMOS cascodes, with cascoded NMOS sinks at its outputs. Three cmfbs inside the gyrator hold nodes 1, L and 2 at vcm. The bias is a
constant-gm cell whose reference is a copy of the trimmed degeneration, so the pairs' 2/gm follows
the code as well as the resistors. Its lines carry the gates of every unit and cmfb slice (about
25 pF on vbp, 60 pF on vbn and 7 pF on vbpc). At power-up, three start-up devices pull vbp and vbpc
down and vbn up until the core conducts, and they are off once it runs.

The trim code is chosen for each process corner at 27 C and 1.2 V and then held over supply and
temperature. It is loaded on the pins with ``trim_load`` high and held with ``trim_load`` low. After
``rst_n`` the latch holds code 1000, the untrimmed mid code. The trim rows of the electrical
table give the range and step of the unit gm over the codes.

Electrical characteristics
--------------------------

The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 125 C, resistors, capacitors and HBT at
wcs), fast (ff, 1.32 V, -40 C, bcs) and slow_cold (ss, 1.08 V, -40 C, wcs). In every run below
the gyrator is its extracted netlist (capacitance only) and every other block is a schematic with
junction areas and estimated wire loads. signoff labels such a figure "schematic", because some
cells of the bench have no layout, and the Netlist column names what was extracted. Rows whose
benches do not hold the gyrator (trim, headroom) are schematic only.

.. electrical table start

The tables below are generated by ``doc/electrical.py`` from ``spec/values.csv`` of one signoff
run, labelled "run 37, .ci/run on a clean clone of commit 6628fe5, named in the README". Min and max name their corner.

.. list-table:: Specification
   :header-rows: 1
   :widths: 14 30 10 12 10 12 6 12

   * - Row
     - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Netlist
   * - ``peak_trimmed``
     - peak frequency after trim, trim chosen at 27 C and 1.2 V for the corner's process and held
     - 3.76 to 4.24
     - 3.828 (slow)
     - 4.097
     - 4.108 (fast)
     - MHz
     - gyrator extracted, rest schematic
   * - ``loss_untrimmed``
     - insertion loss at the peak against the ideal prototype, mid code 1000, small-signal AC
     - at most 2
     - -0.2994 (fast)
     - -0.245
     - -0.1118 (slow)
     - dB
     - gyrator extracted, rest schematic
   * - ``atten_12mhz``
     - attenuation at 12 MHz relative to the peak, after trim
     - at least 34
     - 36.1 (fast)
     - 36.96
     - 39.25 (slow)
     - dB
     - gyrator extracted, rest schematic
   * - ``thd_square``
     - THD of the output with the square-wave carrier, after trim, in transient
     - at most -33
     - -60.16 (slow)
     - -52.6
     - -44.75 (fast)
     - dBc
     - gyrator extracted, rest schematic
   * - ``mismatch_yield``
     - share of mismatch samples with the peak within 4.00 MHz +/-6 % and the loss within 2.0 dB, all holding the code found on the nominal slow models at 27 C and 1.2 V
     - at least 0.95
     - 1 (slow_cold, mean of 40 samples)
     - not run at typ
     - 1 (slow_cold, mean of 40 samples)
     -
     - gyrator extracted, rest schematic
   * - ``power``
     - power from vdda, input buffers excluded
     - at most 0.8
     - 0.7863 (typ)
     - 0.7863
     - 0.7863 (typ)
     - mW
     - gyrator extracted, rest schematic
   * - ``trim_low``
     - unit gm at code 0000 against the nominal gm, the mean of codes 0111 and 1000
     - at most -20
     - -21.61 (fast)
     - -21.29
     - -20.78 (slow)
     - %
     - schematic
   * - ``trim_high``
     - unit gm at code 1111 against the nominal gm, the mean of codes 0111 and 1000
     - at least 20
     - 20.35 (slow)
     - 20.83
     - 21.21 (slow_cold)
     - %
     - schematic
   * - ``trim_step``
     - largest unit gm step between adjacent codes, as a share of the nominal gm
     - at most 3
     - 2.831 (slow)
     - 2.889
     - 2.932 (slow_cold)
     - %
     - schematic
   * - ``function_typical``
     - output fundamental, differential peak, whole circuit with the square carrier, after trim
     - 142.5 to 157.5
     - 150 (typ)
     - 150
     - 150 (typ)
     - mV
     - gyrator extracted, rest schematic
   * - ``function_h3_rejection``
     - third-harmonic rejection of the whole circuit, square carrier in, after trim
     - at least 34
     - 35.28 (fast)
     - 43.14
     - 50.8 (slow)
     - dB
     - gyrator extracted, rest schematic
   * - ``cm_loop_node1``
     - phase margin of the node 1 common-mode loop
     - at least 45
     - 53.52 (fast)
     - 55.77
     - 60.43 (slow)
     - deg
     - gyrator extracted, rest schematic
   * - ``cm_loop_nodel``
     - phase margin of the node L common-mode loop
     - at least 45
     - 51.24 (fast)
     - 56.78
     - 63.94 (slow)
     - deg
     - gyrator extracted, rest schematic
   * - ``cm_loop_node2``
     - phase margin of the node 2 common-mode loop
     - at least 45
     - 74.31 (fast)
     - 78.21
     - 83.64 (slow)
     - deg
     - gyrator extracted, rest schematic
   * - ``bias_startup``
     - time from vdda settling to the bias current within 2 % of its final value
     - at most 10
     - 0 (typ, ramp_us=100)
     - 3.267 (typ, ramp_us=0.1), 0 (typ, ramp_us=100)
     - 4.784 (slow, ramp_us=0.1)
     - us
     - gyrator extracted, rest schematic
   * - ``model_agreement``
     - model peak frequency against the transistors at the same corner and code
     - -2 to 2
     - -0.2697 (slow_cold)
     - 0.0188
     - 0.301 (fast)
     - %
     - model
   * - ``logic_bench``
     - failed checks of the self-checking trim_latch bench
     - at most 0
     - 0 (typ)
     - 0
     - 0 (typ)
     -
     - RTL
   * - ``logic_reset``
     - outputs unknown after reset
     - at most 0
     - 0 (typ)
     - 0
     - 0 (typ)
     -
     - RTL
   * - ``flow_setup``
     - worst setup slack of the routed trim_latch over the slow and fast corners
     - at least 0
     - 14.84 (typ)
     - 14.84
     - 14.84 (typ)
     - ns
     - routed netlist
   * - ``flow_hold``
     - worst hold slack of the routed trim_latch over the slow and fast corners
     - at least 0
     - 0.333 (typ)
     - 0.333
     - 0.333 (typ)
     - ns
     - routed netlist
   * - ``flow_routed``
     - router and DRC violations of the routed trim_latch
     - at most 0
     - 0 (typ)
     - 0
     - 0 (typ)
     -
     - routed netlist
   * - ``thd_stretch``
     - thd_stretch (stretch)
     - at most -40
     - -60.16 (slow)
     - -52.6
     - -44.75 (fast)
     - dBc
     - gyrator extracted, rest schematic
   * - ``atten_8mhz_stretch``
     - atten_8mhz_stretch (stretch)
     - at least 24
     - 24.14 (fast)
     - 24.98
     - 27.47 (slow)
     - dB
     - gyrator extracted, rest schematic

.. list-table:: Project rows
   :header-rows: 1
   :widths: 14 30 10 12 10 12 6 12

   * - Row
     - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Netlist
   * - ``vcm_held_ac``
     - vcm in the ac set-up, the carrier drive connected through the attenuator as in service, against vcm of the bias alone at the same code
     - -10 to 10
     - 0.453 (slow)
     - 0.455
     - 0.494 (fast)
     - mV
     - gyrator extracted, rest schematic
   * - ``vcm_held_square``
     - vcm averaged over the square-carrier window, against vcm of the bias alone at the held code
     - -10 to 10
     - 0.325 (slow)
     - 0.49
     - 0.792 (fast)
     - mV
     - gyrator extracted, rest schematic
   * - ``square_settled``
     - change of the output fundamental over the FFT window of the square bench
     - at most 0.2
     - 0.003 (typ)
     - 0.003
     - 0.018 (slow_cold)
     - %
     - gyrator extracted, rest schematic
   * - ``trim_end_room``
     - how far inside the peaks of codes 0000 and 1111 the search target lies at the corner's process, 27 C and 1.2 V
     - at least 1.5
     - 1.599 (fast)
     - 19.62
     - 19.62 (typ)
     - %
     - gyrator extracted, rest schematic
   * - ``trim_drift``
     - peak with the code held at the corner against the same code at 27 C and 1.2 V
     - -3 to 3
     - -6.273 (slow)
     - -0.03
     - 2.83 (fast)
     - %
     - gyrator extracted, rest schematic
   * - ``headroom``
     - least Vds beyond Vdsat over the transistors of a unit, inputs and outputs held at vcm +/-75 mV in every sign combination, codes 0000 and 1111
     - at least 50
     - -92.7 (slow)
     - 67.1
     - 67.1 (typ)
     - mV
     - schematic
   * - ``bias_startup_held``
     - time from vdda settling to the bias current within 2 % of its final value under the filter's load, from each code that the trim holds at a corner (0000 at fast, 0111 at typ, 1110 at slow and slow_cold), all three at every corner
     - at most 10
     - 0 (typ, code=0 ramp_us=100)
     - 2.883 (typ, code=0 ramp_us=0.1), 0 (typ, code=0 ramp_us=100), 0.883 (typ, code=7 ramp_us=0.1), 0 (typ, code=7 ramp_us=100), 2.618 (typ, code=14 ramp_us=0.1), 0 (typ, code=14 ramp_us=100)
     - 4.856 (slow, code=0 ramp_us=0.1)
     - us
     - gyrator extracted, rest schematic
   * - ``model_loss``
     - insertion loss at the peak of the model built from the block runs, at the held code
     - at most 2
     - -0.4464 (slow_cold)
     - -0.0872
     - 0.4101 (fast)
     - dB
     - model

.. electrical table end

In run 37 every row of the specification is met, the stretch rows included. The third-harmonic
rejection reads 35.28 dB at fast, its worst corner, and 42.13 to 50.80 dB elsewhere. Of the
project's own rows, the drift with the code held (-6.27 % at slow) and the headroom (-92.7 mV at
slow, 41.9 mV at slow_cold) are missed. Each stands with its reason and its attempts in
``signoff/pending``. The common-mode loop margins are taken at code 1000 at every corner, not at
the held code. The margins move with the code by several degrees. The untrimmed loss is negative
at every corner: the peak stands 0.11 to 0.30 dB above the prototype's, because the gate resistors
that cancel the lead of the drawn trim legs leave the gyrator's units lagging by 0.3 to 0.6 deg at
typical (the model bench's block runs).

The power-up rows (the output settled to within 5 % of its final amplitude, after a 5 us supply
ramp, with code 1000 loaded, within 10 us of the supplies, and node common modes within 50 mV of
vcm) are in ``signoff/long/powerup.toml`` (``make powerup``), outside CI. Run 34, ``signoff
run -j 4 signoff/long/powerup.toml`` on the circuit of this commit, met them at every corner, with
settling in 2.25, 4.75, 0.25 and 2.5 us at typ, slow, fast and slow_cold and node common modes
within 17.5 mV of vcm.

Output and third-harmonic rejection over the operating range
------------------------------------------------------------

The buffers swing rail to rail, so the output follows vddd, and the front end's poles move with
the passives, so it is larger with bcs passives than with wcs. The table gives the whole circuit
with the square carrier at the four corners (run 37, CI on a clean clone) and at the eight
crossings of ``signoff/long/crossed.toml`` (run 26, ``signoff run -j 6 signoff/long/crossed.toml``,
the command of ``make crossed`` on six cores, on commit 4e97b65, before the start-up devices went
into the bias, which are off once the core runs). Every figure comes from a window over which the output's fundamental moved by
0.08 % or less.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
     - Code
     - Output (mV)
     - Rejection (dB)
     - THD (dBc)
   * - typ
     - tt, 1.2 V, 27 C, typical
     - 0111
     - 150.0
     - 43.14
     - -52.61
   * - slow
     - ss, 1.08 V, 125 C, wcs
     - 1110
     - 112.0
     - 50.80
     - -60.16
   * - fast
     - ff, 1.32 V, -40 C, bcs
     - 0000
     - 174.7
     - 35.28
     - -44.75
   * - slow_cold
     - ss, 1.08 V, -40 C, wcs
     - 1110
     - 129.2
     - 42.13
     - -51.58
   * - fast_hot_low
     - ff, 1.08 V, 125 C, bcs
     - 0000
     - 125.3
     - 47.14
     - -56.48
   * - fast_wcs
     - ff, 1.32 V, -40 C, wcs
     - 1101
     - 149.8
     - 39.75
     - -49.24
   * - slow_bcs
     - ss, 1.08 V, 125 C, bcs
     - 0001
     - 134.7
     - 50.58
     - -59.90
   * - slow_hot_high
     - ss, 1.32 V, 125 C, wcs
     - 1110
     - 150.7
     - 55.53
     - -64.28
   * - cold_high_ss_bcs
     - ss, 1.32 V, -40 C, bcs
     - 0001
     - 181.9
     - 32.67 (missed)
     - -42.17
   * - cold_high_ss_wcs
     - ss, 1.32 V, -40 C, wcs
     - 1110
     - 152.0
     - 38.44
     - -47.93
   * - cold_high_tt_bcs
     - tt, 1.32 V, -40 C, bcs
     - 0001
     - 175.2
     - 33.79 (missed)
     - -43.30
   * - cold_high_tt_wcs
     - tt, 1.32 V, -40 C, wcs
     - 1101
     - 152.8
     - 39.82
     - -49.30

Over all twelve the output runs from 112.0 mV (slow) through 150.0 mV (typ) to 181.9 mV
(cold_high_ss_bcs), and the rejection from 32.67 dB (cold_high_ss_bcs) through 43.14 dB (typ) to
55.53 dB (slow_hot_high). The specification's 34 dB is met at every corner and at six of the eight
crossings. The two misses are the cold crossings at 1.32 V with bcs passives, where the swing is
largest and the trim holds code 0001, which leaves the units the least current against their
signal. There the units' own third harmonic sets the figure, and the rows stand on the pending
list. The 8 MHz stretch row is also missed there (23.75 and 23.36 dB from x, against 24 dB), and
the held peak of cold_high_ss_wcs lies 0.2 % inside the 4.24 MHz limit (4.231 MHz).

``h3_rej_x_db``, which the square bench prints beside the row, is the rejection from x to the
output. Since the front end rounds the carrier, x no longer holds the square's third harmonic, so
it reads 27.5 dB at fast and is no longer the filter's own attenuation at 12 MHz.

Curves
------

The curves come from ``benches/curves.py`` in ``signoff/long/curves.toml`` (``make curves``). At
each corner the bench searches the held code at 27 C and 1.2 V as the sign-off benches do, then
runs small-signal AC at the corner's own temperature and supply. It records the response at the
held code from x and from the buffer outputs (dp, dn, so the attenuator is included), and the
peak of all 16 codes. The gyrator is extracted and the other blocks are schematics.

The figures and the trim table below are from run 24, one run of
``signoff sim signoff/long/curves.toml curves --corner typ,slow,fast,slow_cold -j 2`` (``make
curves``) on the circuit of this commit. The records are ``doc/records/curves_*.csv``, and the
pictures are drawn from them by ``python3 -m doc.plots``.

.. image:: response_x.png

The prototype is the ideal ladder of ``design/pi.py`` at 4 MHz. Its peak gain from x is exactly
0 dB, so the distance between a curve's peak and 0 dB is the insertion loss at the held code. In
this run the held codes peak at 4.101 MHz (typ, code 0111), 3.831 MHz (slow, 1110), 4.110 MHz
(fast, 0000) and 4.084 MHz (slow_cold, 1110), with -0.11, -0.30, 0.33 and -0.48 dB of loss (a
negative loss is a peak above the prototype's).

.. image:: response_drive.png

From the buffer outputs the attenuator takes about 20 dB off at the carrier: the gain at 4 MHz is
-20.3 dB (typ), -21.5 dB (slow), -19.9 dB (fast) and -20.8 dB (slow_cold). Its two poles tilt the
response below the peak and steepen it above, by 9.5 dB more at 12 MHz than at 4 MHz at typical.

.. image:: trim.png

The peak rises with every code at every corner, by 2.2 to 3.8 % of the lower code's peak (the
``trim_step`` row takes the unit gm step against the nominal gm instead). The peak gain rises
smoothly with the code, from -0.34 to +0.70 dB at typ (-0.40 to +0.30 dB at slow); since the trim
legs were split, it no longer steps down where bit 2 is set. Note that the fast corner holds code
0000, the end of the range. In its search the target lay 1.6 % above that code's peak, and the
end-room row asks for at least 1.5 %.

.. trim table start

The table is generated by ``doc/collect.py`` from the records of
``signoff sim signoff/long/curves.toml curves --corner typ,slow,fast,slow_cold -j 2``.
Each cell is the peak in MHz from x at the corner's own temperature and supply, and the held
code is marked with an asterisk.

.. list-table:: Peak against code
   :header-rows: 1

   * - Code
     - typ
     - slow
     - fast
     - slow_cold
   * - 0000
     - 3.265
     - 2.585
     - 4.111 *
     - 2.694
   * - 0001
     - 3.387
     - 2.678
     - 4.266
     - 2.796
   * - 0010
     - 3.506
     - 2.769
     - 4.419
     - 2.897
   * - 0011
     - 3.628
     - 2.862
     - 4.575
     - 2.999
   * - 0100
     - 3.741
     - 2.949
     - 4.723
     - 3.093
   * - 0101
     - 3.862
     - 3.040
     - 4.878
     - 3.195
   * - 0110
     - 3.980
     - 3.130
     - 5.029
     - 3.294
   * - 0111
     - 4.100 *
     - 3.222
     - 5.184
     - 3.396
   * - 1000
     - 4.217
     - 3.311
     - 5.337
     - 3.494
   * - 1001
     - 4.337
     - 3.400
     - 5.491
     - 3.595
   * - 1010
     - 4.454
     - 3.488
     - 5.641
     - 3.693
   * - 1011
     - 4.573
     - 3.578
     - 5.795
     - 3.794
   * - 1100
     - 4.683
     - 3.659
     - 5.940
     - 3.887
   * - 1101
     - 4.801
     - 3.746
     - 6.092
     - 3.986
   * - 1110
     - 4.917
     - 3.831 *
     - 6.241
     - 4.084 *
   * - 1111
     - 5.035
     - 3.915
     - 6.392
     - 4.184

.. trim table end

Model records
-------------

The model of errors and noise is built from block runs at each corner (its notes, Model of errors
and noise, give the runs and the equations). Its peak agrees with the transistors within 0.31 % at
every corner (run 37). Its records are in ``doc/records``, each with the command
that made it. They are model figures, not transistor figures.

.. list-table::
   :header-rows: 1

   * - Record
     - Figure
     - Value
     - Command
   * - mismatch yield, 10,000 draws at slow_cold holding code 1110
     - peak sigma, share within 4.00 MHz +/-6 % and 2.0 dB
     - 1.01 %, 1.0000 (peaks 3.928 to 4.211 MHz)
     - ``make yield``
   * - output and THD against carrier amplitude (0.5 to 2 times nominal) and duty cycle (45 to 55 %)
     - THD at nominal carrier, typ, slow, fast, slow_cold
     - -54.21, -64.30, -47.32, -51.47 dBc
     - ``make sweep``
   * - the same, 45 % or 55 % duty
     - THD
     - -40.4 to -48.4 dBc
     - ``make sweep``
   * - output noise, an estimate from .noise
     - density at 4 MHz and noise in 3.5 to 4.5 MHz, typ and slow
     - 202 and 243 nV/rtHz, 189 and 219 uV rms
     - ``make noise``
   * - third-harmonic attribution at fast, slow_cold and ss, -40 C, 1.32 V
     - largest group share; model against transistor rejection
     - B2 at every corner (40.4 to 41.1 dB alone); 37.78 against 35.28 dB at fast, 41.94 against 42.13 dB at slow_cold, 38.96 against 38.44 dB at ss, -40 C, 1.32 V
     - ``make attribution``

The bias carries most of the mismatch: the gm error that it shares with every unit is 0.99 %
(sigma), against 0.25 % for a unit's own. Since the 10 kohm gate resistors went in, the rppd
share of a unit's noise is 10.9 and 11.3 % at typ and slow (7.6 and 7.5 % before), and the output
density rose from 194 to 202 nV/rtHz at typ and from 210 to 243 nV/rtHz at slow; the records do
not separate the rest of that rise. The two-pole front end left the noise within 0.2 nV/rtHz. At
fast the output stops near 222 mV above 1.5 times the nominal carrier, because the units at code
0000 run out of current, and THD rises to -37.4 dBc. At slow the model's THD falls as the carrier
grows up to 1.25 times nominal, which we report as the model gives it.

The attribution record (``doc/records/attribution.md``, run 23) solves the model's time solution
with each unit group made linear in turn and gives each group's share of the output's third
harmonic as a phasor against the ladder's own part. B2 makes the largest share at fast, slow_cold
and ss, -40 C, 1.32 V, then gm_L and A1, as the ideal ladder's weights predict. With the two-pole
front end the ladder's own part is 44.0 to 48.7 dB down there, and the units' part (39.5 to
39.9 dB) sets the rejection. The model reads 2.5 dB above the transistors at fast, because its
units' transfers are DC sweeps (Model of errors and noise, Limits).

.. image:: records/yield.png

.. image:: sweep.png

.. image:: records/noise.png

Changes from the reference prototype
------------------------------------

The prototype is the worked example of the web article *Pi and T Matching Networks* (section
"Worked example: 12.5 ohm to 50 ohm at 50 MHz"), designed by its virtual-resistance method.

- **Impedance scaled by 1000, frequency by 1/12.5.** One unit of 20 uS is then Rhigh (50 kohm), and
  Rlow is four units (12.5 kohm). The ladder capacitors come out in the picofarad range of
  cap_cmim.

  .. list-table::
     :header-rows: 1

     * - Element
       - Prototype, 50 MHz
       - almpi, 4 MHz
       - Realised by
     * - Rhigh, Rlow
       - 50 ohm, 12.5 ohm
       - 50 kohm, 12.5 kohm
       - gm_s (1 unit) and gm_L (4 units), each fed back on its own node
     * - Rv
       - 1.923 ohm
       - 1.923 kohm
       - not a component
     * - C1
       - 318 pF
       - 3.98 pF
       - cap_cmim, less unit and wiring capacitance
     * - L
       - 45.0 nH
       - 562 uH
       - gyrator with CL = 4.50 pF
     * - C2
       - 597 pF
       - 7.46 pF
       - cap_cmim, less unit capacitance and half of the 1 pF a side load

- **Node scaling.** In the literal ladder node 1 swings twice the output. Nodes 1 and L are scaled
  to the output swing, which halves their swing and saves about a third of the current. C1, C2,
  gm_s and gm_L are unchanged, so Q and the 1:4 ratio hold, and the gyrator becomes asymmetric
  (A1 4, A2 2, B1 5 and B2 10 units).
- **Norton source.** The prototype's source Vs behind Rhigh becomes the attenuator driving gm_in
  (2 units) into node 1, where gm_s (1 unit) is Rhigh. The ideal peak gain from x to the output is
  then exactly 0 dB, and the insertion loss is minus the measured peak gain from x.
- **Gyrator for the inductor.** L is made by A and B around node L, with
  CL = L gm_B2 gm_A2 = 562 uH x 200 uS x 40 uS = 4.50 pF. The gyrator holds all three cmfbs and is
  the drawn block.
- **Lag network, then the folded unit.** The first unit was a plain degenerated pair, whose gm/go
  cannot pass the intrinsic gain of its own device (about 24 for sg13_lv nmos at L = 1 um). The
  output conductance cost 4 dB at the peak. An rppd and MIM lag network ahead of each pair (about
  5 deg at 4 MHz) offset the loss at the peak, but the stopband stayed 2.1 to 2.4 dB above the
  prototype from 1.5 f0 to 3 f0 and the untrimmed loss at slow was 2.26 dB. The unit was folded
  into PMOS cascodes with cascoded sinks, which gives gm/go of 153 to 322 over the four
  corners on the trim bench, and the lag network was removed. The design failure notes record the attempts.
- **Split trim legs and gate resistors.** A closed trim leg's distributed RC led the unit, so the
  high codes peaked lower than their gm and the trim's end room fell short. Each leg is now split
  1/6, 2/3, 1/6 around its switches, so that an open leg hangs a matching sixth on each source.
  The drawn legs' wiring then led every unit of the gyrator a further 0.4 to 0.6 deg, which a
  10 kohm rppd into each gate cancels.
- **Trim centring.** The code is chosen at 27 C and 1.2 V and then held, and the peak drifts
  with temperature, by more when hot than when cold. The search therefore aims 1.5 % high
  (4.06 MHz) to centre that drift in the specification's window of 3.76 to 4.24 MHz. In the curves
  run (run 24) the held code's peak moved by +0.05 % at typ, -6.22 % at slow, +2.91 % at fast and
  -0.02 % at slow_cold against its own peak at 27 C and 1.2 V.
- **Two-pole front end.** The prototype is driven by a sine source, but almpi is driven by a
  square whose third harmonic is a third of its fundamental. The ladder alone passes it about
  36 dB down at the cold corners, and the units' own third harmonic adds to that almost in phase,
  so the specification's 34 dB was missed at -40 C. The attenuator therefore carries two RC poles
  near 5.6 and 9 MHz at typical, which take 7.7 to 10.8 dB more off the third harmonic than off
  the fundamental over the passive corners. They cost 2.6 dB at 4 MHz at typical, which the
  attenuator's ratio makes up, and they spread the output over the passive corners by about
  +/-0.8 dB.
- **Ladder capacitors from simulation.** C1, CL and C2 were set from the simulated peak with the
  extracted gyrator in the filter, less the units' capacitance and the 1.9, 1.5 and 1 pF a side to
  ground that slow the common-mode loops of nodes 1, L and 2. They place fast's code 0000 between
  1.5 and about 1.8 % under the search target: any lower and the search takes code 0001 there,
  whose held peak the drift carries past 4.24 MHz.

Q is given two ways in the references, and both describe this network:

- The web article *Pi and T Matching Networks* (section "Design steps for a pi network") takes
  the network's Q as the larger section Q. That is the Q of 5 here, and the Rlow section's Q is
  then sqrt(Rlow/Rv - 1) = 2.345.
- P. A. Dal Fabbro and M. Kayal, *Linear CMOS RF Power Amplifiers for Wireless Applications*,
  Springer, 2010 (section 6.2.1, "The pi-Matching Network") gives the loaded quality factor
  Q0 = (Qa + Qb)/2 = (5 + 2.345)/2 = 3.67.

References
----------

- *Pi and T Matching Networks*, web article, sections "Design steps for a pi network" and
  "Worked example: 12.5 ohm to 50 ohm at 50 MHz".
- P. A. Dal Fabbro and M. Kayal, *Linear CMOS RF Power Amplifiers for Wireless Applications*,
  Springer, 2010, section 6.2.1.
