Design failures
===============

Each note gives what failed, why, and what was changed, in the order they were met. Figures are
from ``signoff sim signoff/almpi.toml`` runs of the named bench on the schematic.

Output conductance cost 4 dB
----------------------------

The first ladder at typical peaked 4.1 dB below the prototype. Each unit had about 1.2 uS of
differential output conductance, most of it from the NMOS pair. Its intrinsic gain at L = 1 um is
only about 24, and the ratio of output conductance to unit gm comes out near 2 gds/gm whatever the
degeneration. No cascode fits in 1.08 V with the swing on every node.

A weak cross-coupled NMOS pair on each output was tried first. It cancelled 75 % at typical but
its tiny tail did not track, which left 4.9 % of gm at slow and over-cancelled at fast. It was
removed. Each unit now has an rppd and MIM lag network ahead of its pair, worth about 5 deg at
4 MHz, which offsets the loss. The lag is a ratio of passives to the ladder, so it holds when the
trim moves the gm. The untrimmed loss at slow is still above the limit (see ``signoff/pending``).

Series trim bits interacted
---------------------------

With the two low bits as plain series segments, bit 0 gave a 15 % larger step when bit 1 was
set, because a conductance step from a series resistor grows with the square of the conductance.
The segments now share a small resistor, so bits 0 and 1 together remove less than the sum of
their parts. Widening the centre switches to 60 um then stopped their on-resistance from making
the steps uneven at the slow corner.

vcm followed the trim code
--------------------------

vcm was one Vgs plus the bias current through a fixed rppd. The bias current rises with the code,
so at the slow corner and code 1111 vcm reached 0.82 V, the PMOS loads entered triode and the
loss at the held code was 6.1 dB. The drop is now taken across two copies of the trimmed
reference, so it no longer moves with the code.

Tails starved at 125 C
----------------------

The tails first mirrored a 2 um by 2 um diode at 2 uA/um, so their Vdsat reached 0.24 V at slow,
and the gm of the pairs drifted over temperature because the core and the pairs ran at different
current densities. The core transistor is now a replica of the pair (L = 1 um, same density). The
tails have their own 2 um reference diode, because L = 1 um tails let the input common mode of one
node steer the current of the next.

Latched common mode at slow_cold
--------------------------------

With the fixed PMOS part at 85 to 90 % of the tail, the common-mode devices had no range left at
slow_cold. The filter powered up with nodes 1 and 2 near 0.9 V and node L near 0.6 V, in a ramped
transient as well as at the operating point. The fixed part is now half the tail.

Common mode at twice the carrier
--------------------------------

Sense pairs in weak inversion compress the 75 mV swing of each node. Their summed current then
carries a component at 8 MHz, and the loop pushed it onto the nodes, 300 mV peak to peak at
typical, which cut the square-carrier output to 61 mV. The sense pairs now run in strong
inversion at W/L = 1/3, which also places the loop crossover below the cmc pole.

Common-mode loop bench
----------------------

Three versions of the loop bench gave wrong margins. Injecting into all three loops at once
mixed them, since they share vcm. A series voltage injection at cmc read more than 0 dB above
1 GHz, because the cmfb diode and the load gates have comparable impedance there. Returning the
held outputs and replica drains to vcm loaded the bias buffer with 60 uA. The bench now opens one
loop at a time with a 1 GH inductor, keeps a replica of the load gates on the cmfb side, holds the
dummy outputs through a copy of vcm, and sets rshunt so that the operating point converges at
slow_cold.

That bench held nodes 1 and 2 at vcm while it opened node L, so it never saw that node L's
common mode is fed back through nodes 1 and 2. The loops are now opened inside the whole filter,
at the joins between each cmfb output and its load gates, with the extracted gyrator in place,
and the loop gain is taken from two injections (a voltage and a current) at the cut.

Output amplitude
----------------

The first square-carrier run gave 114 mV at typical against 150 mV, because the attenuator was
set for a lossless filter at the exact peak. The shunt arms were set again after each change of
the filter's loss, and are now 26 kohm against 200 kohm.

Attempts on the untrimmed loss at slow
--------------------------------------

The specification's untrimmed loss row is missed only at slow, where the peak of the mid code sits
near 3.2 MHz, the output conductance is highest and the input lag (which grows with frequency) is
smallest. Three attempts are recorded, each from ``signoff sim signoff/almpi.toml ac``:

- cross-coupled output-conductance cancellation: 4.9 % of gm left at slow, over-cancelled at fast
- input RC lag, 4 um PMOS loads and a lower vcm at 125 C: 2.26 dB at slow, 0.19 to 0.97 dB elsewhere
- 12 % more lag capacitance: 2.12 dB at slow, but the held peak at slow fell from 3.80 to 3.70 MHz,
  below the peak row, so the change was reverted

The row stays on the pending list with 2.26 dB.

Attempts on the third-harmonic rejection at fast
------------------------------------------------

The rejection is 33.25 dB at fast against 34 dB, and 34.1 to 35.5 dB at the other corners. The
ladder alone gives 35.4 dB at 12 MHz there, so the rest comes from distortion in the input units,
which see the full square at x. A capacitor across x softens the edges. Each attempt was run with
``signoff sim signoff/almpi.toml square`` and none was kept:

- 0.23 pF across x: 33.68 dB at fast, but the output fell to 133 mV at typical
- 0.6 pF across x and a 32 kohm shunt: 35.64 dB at fast, output 119 mV at typical
- 0.45 pF across x with the arms reset for 150 mV at typical (178 and 33.9 kohm): 32.88 dB at
  fast, because the output there rose to 189 mV and the input units distort more

The row stays on the pending list with 33.25 dB.

Output conductance, second time
-------------------------------

The lag network hid the unit's output conductance at 4 MHz but not its effect on the stopband.
From x at typical the response sat 2.1 to 2.4 dB above the prototype from 1.5 f0 to 3 f0, and the
untrimmed loss at slow was 2.26 dB. A degenerated pair's gm/go cannot exceed the intrinsic gain
of its own device, and the gm/ID tables give 24 at L = 1 um and only 37 at L = 4 um for sg13_lv
nmos, against about 100 to 300 for pmos. A single-unit bench (one bias, one unit, one cmfb slice,
outputs held at vcm) confirmed it: a 4 um pair and 4 um loads reached gm/go of 25 at typical and
20 at slow, and the input lag then cost 30 deg at 6.5 MHz.

A cascode on the pair cannot fit, because the pair's Vds equals its own Vgs less the swing. The
unit was therefore folded. The NMOS pair now drives PMOS cascodes at the folding nodes, which
sit about 0.25 V under vdd, and each output has a cascoded NMOS sink whose cascode gate is vcm.
The same bench gives gm/go of 180 to 400 at every corner and code. The input lag network was
removed, since the residual phase of the folding node (0.6 to 2.2 deg at 4.7 MHz) now gives a
small peaking instead of a loss.

Folded unit headroom
--------------------

The first folded unit put the PMOS cascodes in triode at slow, because vcm rose to 0.69 V at
125 C and the top sources needed 0.25 V of Vdsat. The top sources, cascodes, tails and sinks were
made wider (lower Vdsat), and the common-mode reference was changed from a large drop to a
larger Vgs plus a smaller drop, which holds vcm near 0.5 V. The cmfb sense pairs (W/L = 1/3) then
left their tails no room at that vcm, the loops opened and every node sat near 0.25 V. They are
now W/L = 2. The cascode bias is a narrow diode of the cascodes' own length.

Trim range of the folded unit
-----------------------------

With the pair at about 40 % of the unit's resistance as 2/gm, the range depended on how well the
pair's gm tracked the trimmed bias, and it shrank to -17.7 % and +16.6 % at fast. A single-unit
sweep of the 16 codes showed that the range grows as the pair's density falls below the core's.
The core transistor was returned to 5 um and the pair set to 10.5 um, which gives -20.8 % to
-21.8 % and +20.4 % to +21.4 %, with steps of 2.84 to 2.95 %, at the four corners.

Cascode bias drift
------------------

The folding nodes must sit close under vdd at slow, where the top sources and cascodes both have
their largest Vdsat, and yet leave the top sources 50 mV at slow_cold. Three cascode biases were
tried on the single-unit bench at code 1111, and each let the top sources' margin grow from cold
to hot instead of holding it:

- a triode PMOS under the diode (the usual low-voltage cascode bias): 75 mV at slow_cold, 160 mV
  at slow
- a narrow diode of the cascodes' own length (kept): 45 to 53 mV at slow_cold, 83 to 98 mV at slow
- a copy of the reference diode with an rppd shift below it: 12 to 56 mV at slow_cold, 32 to
  103 mV at slow, depending on the resistor

vcm could not be pulled down at 125 C to make room either. Sweeps of the vcm reference (the Vgs
device from 1 to 40 um and its current from 0.7 to 2.1 I_b) kept vcm at slow 40 to 70 mV above
slow_cold. The headroom bench therefore reads -92 mV at slow with code 1111, where the cascode
reaches triode at the top of the output swing, and the row stands on the pending list.

Doubled degeneration
--------------------

Unit HD3 at the 150 mV swing was -40 dBc at typical and -34 dBc at fast with code 0001, because
the pair carried only about 4 uA against a 2.3 uA signal. Doubling every resistor of the
degeneration (with the bias reference as two copies in parallel, so the currents stayed) gave
-52 dBc, and the trim steps were set again to 2.8 to 2.92 %. The whole filter then lost 2.3 dB at
typical and 2.9 dB at slow with the code held, and code 7 sat 4.6 % from code 8: the 330 and
660 kohm legs are distributed RC lines with a corner near 5 MHz. It was reverted. The tails were
raised to 2.1 I_b instead, which gives -47.5 dBc at typical and -42 dBc at fast for about 0.02 mW.

Common-mode loops of the folded unit
------------------------------------

With the fold, each loop runs from cmc through the common-mode sources into the folding nodes and
out through the cascodes. The first folded filter's loops crossed over at 8 to 25 MHz with
margins from -65 to 56 deg, and a square-carrier run at slow_cold swung node L's common mode from
0.08 to 0.87 V. Three things were changed:

- the fixed part of the folding sources was made large enough (30 um / 2 um) that the
  common-mode part sits at mid range at every corner; before that the nodes sat 80 to 180 mV
  below vcm and the loops had almost no gain
- the common-mode part went back to L = 1 um, because at L = 2 um its gates put a pole on cmc
  near 7 MHz
- the sense pairs went to W/L = 1 and their tails to 1.2 I_b, and nodes L and 2 got 1.5 and 1 pF
  a side to ground (node 1 has 1.9 pF)

The cmloop bench then gives 51 to 83 deg at the four corners.

vcm and the attenuator
----------------------

With the shunt arms tapped to vcm, the square carrier pushed its edges into vcm, and with vcm
near 0.5 V the arms also carried up to 1.4 uA of DC from the carrier's mean. vcm moved by -14 to
+26 mV in the square bench. The shunt is now one floating resistor across x, so x takes the
carrier's mean as its common mode and vcm carries no current. vcm was then left unbuffered,
because it drives only gates.

Start-up window
---------------

The start-up bench reads 1000 us when the held-supply copy of the bias settles outside a current
window, so that a core that never starts cannot pass. With the buffer gone and the currents of the
folded design, the live bias draws 12.4 uA at slow_cold, under the old 15 uA floor, and the bench
read 1000 us for a bias that had started in 0.15 us. The floor is now 5 uA, still far above the
leakage of a dead core. The bench then loaded the bias with wire estimates only, which hid the
unit gates on its lines (Bias start-up under the filter's load).

Third-harmonic rejection of the folded circuit
----------------------------------------------

The clean-clone CI run of commit 0278832 reads 32.67 dB at fast and 33.73 dB at slow_cold, against
34 dB, and 35.0 and 38.6 dB at typ and slow. The output's third harmonic at fast is -42.2 dBc (a
square's share of -9.5 dB less 32.67 dB), while the ladder alone passes the carrier's own third
harmonic at -46.5 dBc (36.98 dB of attenuation at 12 MHz from x). The rest is made in the units.
Its size depends on its phase against the ladder's part, which no run here separates: from
-50 dBc in phase to -44 dBc in quadrature. The units' share grows with the output, which follows
vddd through the rail-to-rail carrier and reaches 173 mV at fast against 150 mV at typ, and the
constant-gm tails carry about 20 % less current at -40 C.

At the -44 dBc end, the units would have to lose about 2.3 dB, which needs more current in
their pairs. The tails carry 4.2 of each unit's 7 I_b, so they were raised from 2.1 to 2.4 I_b
(42 to 48 um) with the fixed folding sources from 30 to 32.6 um, the gyrator redrawn, and the
square bench run at fast and typ (``signoff sim signoff/almpi.toml square --corner fast,typ`` on a
copy):

- typ: 35.65 dB (from 35.00), with the code moving from 0111 to 0101, and power 0.813 mW, over the
  specification's 0.8 mW
- fast: 31.48 dB (from 32.67). The code shift at typ means the larger pair gm raised the unit gm
  by about two steps (6 %). fast already holds code 0000 and cannot follow, so its peak should lie
  about that much further above 4 MHz, where the ladder passes more of the carrier's third
  harmonic (the square bench prints no peak, so this is inferred, not measured)

The change was not kept. The row stays on the pending list with 32.67 dB.

Trim end room and drift
-----------------------

The project's end-room row asks that the search target lie at least 1.5 % inside the peaks of
codes 0000 and 1111 at each corner's process, and the drift row that the peak move under 3 % from
27 C and 1.2 V to the corner with the code held. The clean-clone CI run of commit 0278832 reads
1.36 % end room at slow and slow_cold (1.53 % at fast) and -6.16 % drift at slow. Three changes
were tried on them:

- the ladder capacitors were set with the extracted gyrator so that the typical mid code sits
  near 4.13 MHz, which balanced the room between slow (1.36 %) and fast (1.53 %)
- the search target was moved 1.5 % above 4.00 MHz, which centres the drift between -40 C and
  125 C in the specification's window and keeps the slow peak at 3.772 MHz, inside 3.76 MHz
- the core transistor and the pair were resized for range (see Trim range of the folded unit),
  which took the trim from -17.7 % and +16.6 % to -20.8 % and +20.4 % at its worst corner

The room cannot grow much further while every step stays under the specification's 3 %. The
passive spread alone (rppd and MIM each within 10 %) moves the peak by a ratio of 1.49, and the
trim's gm ratio from code 0000 to 1111 is 1.546 at both fast and slow_cold, which leaves 3.5 % in
all, of which the MOS corners take about 0.6 %. The steps fall from 2.92 % to 2.82 % of the
nominal gm across the codes (the unit's gm grows more slowly than the degeneration's
conductance), so uniform steps at the present largest step would add only about 0.25 % a side,
and wider steps would spend the margin of the specification's own step row. The drift at 125 C
comes from rppd's own coefficient (about -1.7 %) and from the pair's gm and gm/go falling with
temperature, and is the same at every code. Both rows stay on the pending list with their best
figures.

Rework for the end room, the drift and the third harmonic, reverted
-------------------------------------------------------------------

A rework of the bias, the degeneration and the unit met the end room at every corner and moved
the drift and the third-harmonic rejection part of the way, and then latched at power-up at
slow_cold. It was reverted, and the cells are those of the circuit before it. Its figures below
come from single-bench runs (``signoff sim signoff/almpi.toml BENCH --corner X``) and from the
trim bench run by hand at ss with its temperature and supply set.

- **Supply drift of the core.** At code 14 the unit gm fell 1.9 % from 1.2 V to 1.08 V at 27 C,
  and 3.5 % from 27 C to 125 C at 1.2 V. The supply part came from the core's K device: XM2 has
  a gm/gds near 23 at L = 1 um, its drain sits on vbp, and the 0.12 V lower supply moved I_b by
  4 %. A cascode on XM2, with its gate on the top of a second diode stacked on XM1, cut the supply
  part to -0.9 % and the unit's drift at code 14 from -5.1 % to -4.3 %. A cascode gated from vcm
  gave -3.0 %, but the core then waited for vcm and vcm for the core. PMOS cascodes on XM3 and
  XM17 left the supply part at -1.07 %, and L = 2 um for XM1 and XM2 shrank the trim range at
  fast to -17.9 % and +16.8 %.
- **Lead of the trim legs.** A closed leg's distributed RC leads the unit at 4 MHz by 0.72 deg
  (bit 2) and 0.44 deg (bit 3), so at ss and 27 C the codes run from -1.18 deg (0000) to
  -0.24 deg (1111). This lowers the Q of every code with bit 2 set (peak gain 0.3 to 0.7 dB
  lower) and the peak of the high codes: the peak ratio of codes 1111 and 0000 is 1.520 against a
  gm ratio of 1.536, which is most of the end room missing at slow. Splitting each leg 1/6, 2/3,
  1/6 around its two switches left one sixth hanging on each source of an open leg, whose
  capacitance matches the closed leg's lead, and brought codes 0000 and 1111 within 0.05 deg.
  The leg switches went from 1 and 2 um to 4 and 8 um, whose lower on-resistance kept the steps
  at the carries into bits 2 and 3 from falling at ss and 125 C.
- **Longer degeneration.** At the same tail current a longer degeneration leaves the pair a
  smaller swing, so every resistor of the degeneration and of its copies in the bias was made
  1.4 times longer (K = 32 kept I_b), and the ladder capacitors were scaled with the unit gm
  (14.5 uS against 18.7 uS). The filter then lost 1.3 dB at typical, and the model built from
  the block runs reproduced it (1.34 dB): the gyrator's units, measured in place with the
  extracted wiring, led the schematic unit by 1.5 deg against 0.4 deg before. A MIM capacitor on
  each folding node (40 fF, then 140 fF) restored the loss but not the third harmonic: at fast
  the rejection from x in transient was 4.6 dB under the AC attenuation at 12 MHz (31.52 against
  36.09 dB), because the folding pole moves with the cascode's signal current. An rppd and MIM
  lag at each gate (19 kohm and 30 fF) replaced it.
- **Where it ended.** With the cascode still gated from vcm and the ladder recentred, the ac bench
  gave end room of 3.55 % at slow and
  slow_cold and 3.91 % at fast, drift of -4.06 % at slow and +1.19 % at fast, and loss of -0.5 to
  -0.6 dB. The square bench gave third-harmonic rejection of 33.31 dB at fast, 33.21 dB at
  slow_cold and 35.74 dB at typ, 0.694 mW at typ, and 150.4 mV at typ after the attenuator's
  shunt went to 41.2 kohm. The headroom bench read -49.3 mV at slow.
- **Power-up latch.** The power-up bench at slow_cold then ended with nodes 1 and 2 about 0.5 V
  above vcm and node L about 0.44 V below it, and no output. The bias came up over about 12 us,
  and the nodes ran away as vcm reached its final value. The same latch came with the vcm
  reference current raised back to 2.1 I_b, with the tail reference doubled, with both, and with
  the K device uncascoded, so it belongs to the reworked unit and ladder rather than to the bias.
  Its cause was not found, and the rework was reverted. The open middle pieces of the split
  legs had also stopped the cmloop bench's operating point at fast with KLU, which 10 GOhm
  shunts fixed.

Split trim legs on the drawn unit
---------------------------------

The split legs of the reverted rework were then tried alone on the present circuit: each leg of
bits 2 and 3 in three pieces (1/6, 2/3, 1/6 of its length, 0.55 um shorter in all for the four
extra heads) with its two switches between them, and the switches kept at 1 and 2 um. On the trim
bench the unit's phase spread over the codes fell from 1.09 to 0.34 deg at slow_cold, with range
and steps unchanged (largest step 2.932 % against 2.935 %), and the power-up bench at slow_cold
settled in 8.75 us with the node common modes within 17.8 mV of vcm. So the split legs were not the
cause of the reworked circuit's power-up latch.

With the gyrator drawn, though, the ac bench lost 0.50 dB at typical (0.07 dB before), the 8 MHz
stretch row fell to 22.64 dB at fast, and the fast search took code 0001, because code 0000 now
peaked at 3.952 MHz at 27 C against 3.998 MHz before, which put the held peak at 4.222 MHz. The
model bench at typical found the gyrator's units leading by +0.31 deg against -0.08 deg before.
Extraction put 16 to 22 fF on each split node (about 2 fF of it to ground, the rest coupling
between the stack's side risers), and a closed leg feels a capacitance at its split nodes, as an open leg feels
one at its hanging piece, as lead. The trim bench with 18 fF on each split node in the schematic
gave 0.61 deg more lead at code 0111 and 0.84 deg at code 0000. Two layouts were tried to lower
it and neither did: the switches in the legs' own band with 36 um segments (12.8 and 19.2 fF on
average for the bit 2 and bit 3 nodes) and the side risers 2.4 um apart (14.7 and 21.8 fF, a
940 um wide gyrator, and a DRC error).

The lead was cancelled instead: a 10 kohm rppd into each gate of every unit lags the unit by
0.51 deg at typical on the trim bench (code 0111 from -0.66 to -1.17 deg), and put the gyrator's
units at -0.37 deg in place. The ladder capacitors then had to be recentred, and the fast search
leaves little room for it. The fast corner must hold code 0000, with the target 1.5 % inside its
peak for the end room row and not much more: with C1, CL and C2 drawn 0.4 % larger in area than the kept
values, the room at fast was 1.85 %, the search took code 0001 (the target lay 0.004 MHz nearer
to it),
and with the code held the peak rose to 4.254 MHz, over the 4.24 MHz limit. The kept capacitors
give 1.62 % at fast and 3.02 % at slow. The attenuator's shunt went from 44.6 to 42.7 kohm for
150 mV at typical.

The third-harmonic rejection stays missed and moved little at fast: the square bench gave
32.64 dB at fast with a 156.9 mV output (32.67 dB and 173.1 mV before) and 32.94 dB at slow_cold
with 145.5 mV (33.73 dB and 132.1 mV before). The output now spreads less over the corners, and
slow_cold, with the larger output, lost 0.8 dB.

The kept circuit's figures were those of run 15 (``make check`` on it, named in the README of that
commit): end room 1.62 % at fast and 3.02 % at slow and slow_cold, the held peak 3.828 MHz at slow (3.772 MHz
before) and 4.108 MHz at fast, untrimmed loss -0.30 to -0.11 dB, 36.10 dB at 12 MHz at fast
(36.98 dB before), drift -6.29 % at slow, and 0.787 mW. The gate resistors cost noise: the
model's output density at slow rose from 210 to 243 nV/rtHz. The split legs left the trim range
at the crossed corner fast_hot_low at +19.97 %, since they change the phase of the codes and not
their gm.

Third-harmonic rejection at the cold corners
--------------------------------------------

With the trim legs split, the square bench still read 32.64 dB at fast and 32.94 dB at slow_cold,
and 30.56 dB at ss, -40 C, 1.32 V. The square bench then took its window while the bias was still
moving from code 1000 to the held code, and once it started from the held code fast read 32.27 dB.
The rejection is the in-phase sum of the ladder's own part (its 12 MHz response against 4 MHz,
36.1 dB at fast) and the units' own third harmonic, which grows with the square of the swing. The
model's attribution record (``make attribution``, run on the circuit before the change below)
puts the largest share of the units' part on B2 at every cold corner, with A1 and gm_L next, and
shows A1 partly cancelling B2. The front end added nothing, because its pole sat near 90 MHz.

Four changes were tried. The figures are from ``signoff sim`` of the square bench on scratch
copies, and the crossings from ``signoff/long/crossed.toml``. Those marked settled come from the
bench that starts at the held code.

- **Two-pole front end (kept).** The attenuator became two rppd and cap_cmim sections (60 and
  140 kohm arms, 250 and 415 fF across the pair) with the shunt across x, which puts two real
  poles near 5.6 and 9 MHz at typical and takes 9.5 dB more off the carrier's third harmonic than
  off its fundamental (7.7 dB with bcs passives, 10.8 dB with wcs). Fast went to 35.43 dB settled,
  slow_cold to 43.6 dB, typ to 43.2 dB and ss, -40 C, 1.32 V with wcs passives to 38.6 dB. The
  poles cost 1.8 dB at 4 MHz with bcs passives and 2.6 dB at typical, so the output with bcs
  passives rose by 0.8 dB against typical (172.8 mV at fast) and the units' part lost 1.6 dB
  there. tt, -40 C, 1.32 V with bcs passives read 33.95 dB settled (173.1 mV), and ss at the same
  crossing 33.70 dB before the bench was settled (176.3 mV).
- **Every unit current raised 10 % (not kept).** Tails, sinks, folding sources and cmfb tails were
  made 10 % wider on top of the front end. Fast read 36.08 dB and ss, -40 C, 1.32 V with bcs
  passives 36.34 dB (neither settled), partly because the higher gm moved both corners to a lower
  code and a smaller output (160 and 164 mV). Power at fast rose from 0.636 to 0.734 mW, so at
  typical it would pass the specification's 0.8 mW (0.787 mW today). Only the cold end needs the
  current, but a cold boost that does not follow the code changes the trim law: with the extra
  current taken from a Vgs across a copy of the degeneration, code 0000 would gain more than code
  1111, and the range at slow has only 0.36 % to spare.
- **Current moved between tail and sink (not kept).** At the same unit current, tails of 1.8 I_b
  with sinks of 2.0 I_b gave 32.15 dB at tt, -40 C, 1.32 V with bcs passives, and tails of 2.3 I_b
  with sinks of 1.5 I_b gave 28.53 dB (settled, against 33.95 dB). The cascodes carry the sink
  current less the signal, and at the low codes that the bcs corners hold they come close to
  cut-off at the signal trough, so the present split is the better one.
- **A narrower pair (not kept).** Halving the pair to 7 um moved the unit's third harmonic 1.3 dB
  down at fast on a single-unit bench, but the trim bench's code 1111 then reached only +19.91 %
  at slow.

A flipped-follower unit was also built on a single-unit bench, without layout: each input device
is a follower whose drain drives, through a source follower, the device that sinks the
degeneration current, and a mirror of 3:4 gives the output, so the unit's gm is about 0.75/R.
At the same current its third harmonic at the held codes was -52.0 dBc at fast, -50.0 dBc at
slow_cold and -47.4 dBc at ss, -40 C, 1.32 V, against -41.2, -40.9 and -38.5 dBc for the folded
unit. The trim bench gave -22.3 % and +22.2 %, but steps of 3.03 to 3.05 %, and its gm fell 4.3 %
more than rppd's own coefficient from -40 C to 125 C. In the filter, with the gyrator as a
schematic, the fast peak sat at 4.31 MHz at code 0000 and the slow search found no peak below
7 MHz, so the unit's input admittance does not yet suit the ladder. It was not carried further.

The row is met at the four locked corners with the front end. The two cold crossings with bcs
passives stay on the pending list under ``crossed:``. What is left there is the units' own
third harmonic at the largest swings, which only more current at low codes or a more linear unit
will lower.

Benches at the new crossings
----------------------------

The first ``make crossed`` on the circuit with the two-pole front end stopped at the ac bench at
tt, -40 C, 1.32 V with bcs passives. Its reference operating point took vcm with the carrier drive
cut off (1e12 ohm sources), which leaves x with no DC path but the 10 GOhm shunts. Gmin and source
stepping both failed there, and ngspice's transient operating point ran past the bench's time-out.
The reference is now vcm of the bias alone at the same code, the one that the square bench
already used, and the ac bench solves only the operating point in service.

The first ``make curves`` failed at three corners, because it took the peak of the response from
the buffer outputs. The front end's poles now tilt that response, so its maximum lies at the low
end of the sweep. The bench prints the gain from the buffer outputs at 4 MHz instead.

CI time
-------

With the square bench settled and the two-pole front end in place, CI on a clean clone took
35 min 20 s on 8 cores (run 27), against 30 minutes. Of the 214 core-minutes that the benches of
``signoff/almpi.toml`` took, the 40 mismatch samples of the ac bench took 133, because each
sample solved three cold operating points of the whole filter after its search: the untrimmed
code's, and the held code's twice. A sample is judged on ``pass`` alone, so it now runs the held
code only, from that code's own operating point, and prints no untrimmed loss or vcm shift. Its
figures were unchanged on two samples at slow_cold. The model bench, whose fault rerun closes
every CI run, also solved the gyrator's operating point three times and now solves it once for
its three AC runs, with the same figures at fast.

That commit's CI still took 32 min 17 s (1937 s), again over 30 minutes. A mismatch sample
takes the code found on the plain slow models at 27 C and 1.2 V, so every sample ran the same
search as the nominal slow and slow_cold corners, about 100 s each, and then a cold operating
point of about 40 s. A search and the samples' plain operating point were then computed once a
run, by the first bench that needed them, and read by the others from a store under a lock in the
run's folder. ``signoff sim`` of the ac bench at slow_cold took 3 min 5 s on 8 cores with its 40
samples, 13 s a sample, and printed the same figures as before: 40 of 40 pass, peaks 4.0143 to
4.1423 MHz, sigma of the drift 0.772 %.

The store broke the rule that every bench computes what it prints, because a figure then rested
on a file that another bench had written. It is gone. Every bench runs its own search. A mismatch
sample holds the code that ``signoff/almpi.toml`` declares on the ac bench's command line
(``--sample-code slow_cold=14``), runs no search and solves its own cold operating point, and the
nominal slow_cold run stops the bench if its own search finds another code. Two samples at
slow_cold took 12 to 13 s each and gave 4.04144 and 4.07966 MHz (``signoff sim
signoff/almpi.toml ac --corner slow_cold --samples 2``), so the 40 samples cost what they cost
with the store.

Bias start-up under the filter's load
-------------------------------------

The start-up bench held the bias alone, with 60 fF on vcm and nothing on vbn, vbp or vbpc, and
read 0.15 us at slow_cold. In almpi the bias drives the gates of 28 units and 7 cmfb slices, about
25 pF on vbp, 60 pF on vbn and 7 pF on vbpc. The bench now runs almpi's trim latch, attenuator,
bias and filter (the gyrator extracted) from zero with their wire loads and no carrier, and meters
the bias on its own supply against a held copy of the bias alone. At slow_cold the bias then
settled in 10.17 us with code 1000 and the 0.1 us ramp, and in 11.72 us from code 0000, against
10 us (``signoff sim signoff/almpi.toml startup --corner slow_cold``, with ``--at code=0,14``).

The start-up device fed the core only until the core carried the pull-up's current. The core's
branches, about 2 uA each at slow_cold, then pulled vbp down over some 3 us and charged vbn over
4 us more. When vbn arrived, the cascode bias fell, the folding nodes fell with it and pulled vbp
down through the folding sources' gates, and the current overshot to 129 % before it settled.

The attempts below were scratch runs of the bench's own deck with a changed bias cell, at
slow_cold with code 1000 unless a code is named, except where a figure is marked as a sign-off
run:

- The start-up device returned to ground instead of the core, 2 um wide: 5.91 us. The core
  started at once, but vbn still took 2 us, and its arrival kicked the current to 155 %.
- That, plus a replica of the tail reference that switches an eight-times copy of the vbn mirror
  onto vbn while vbn lies below the level for half of I_b: 4.97 us, and 0.7 uA more at typ.
- That, with a follower from start onto vbn in place of the replica: 5.15 us and no standing
  current. With a pull-down on vbpc as well, 4.76 us, and 5.57 us from code 0000.
- The steady start then sat at 0.17 V at fast with code 0000, because the 10 um pull-up carried
  93 % of the core's current there, and the start-up devices to ground leaked 3 % of I_b. The old
  cell reached 0.39 V at ff, -40 C, 1.32 V with wcs passives and code 0000, where its pull-up
  carried more than the core. A pull-up twice as long holds start within 31 mV of ground at
  every corner, crossing and code, but ends the kick sooner, at 8 to 58 % of I_b. With it the
  2 um device to ground gave 3.98 us at slow and 5.68 us at slow_cold from code 0000, and a 1 um
  device 4.78 and 4.77 us, so the 1 um device was kept.
- The kept cell has the long pull-up, a 1 um device from vbp to ground, a 1 um follower from start
  onto vbn and a 1 um pull-down on vbpc. No device conducts once the core runs, and the pull-up
  draws half its old current, 0.54 uA at typ.

With the kept cell the bias settles in 2.91 to 4.78 us with code 1000 and in 0.88 to 4.86 us from
codes 0000, 0111 and 1110 over the four corners, and before the end of the 100 us ramp (``signoff
sim signoff/almpi.toml startup --corner typ,slow,fast,slow_cold``). The hot corner is now the
slowest. There the kick ends at a tenth of I_b, and the core's loop takes vbp the rest of the way
at its own current.

In CI (run 36) the settled figures moved little against run 30. The headroom at slow went from
-92.3 to -92.7 mV, the end room at fast from 1.62 to 1.60 %, the drift at slow from -6.29 to
-6.27 % and the power from 0.787 to 0.786 mW. The pull-up draws half its old current, and the
devices from vbp and vbpc to ground leak 2 to 3 nA at 125 C (an operating point of the bias alone
at slow). The sigma of the mismatch samples' peaks went from 0.77 to 0.78 % with the nominal peaks
unchanged, so that change lies in the samples' draws.
