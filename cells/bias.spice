.subckt bias vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss

* CONSTANT-GM CORE
* the reference is a copy of the unit degeneration with the same code, so 2/gm of every pair follows the
* trim and the temperature; XM1 runs at a higher density than the pairs, which keeps the trim range at
* every corner
XM1 core core vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2 vbp core nr vss sg13_lv_nmos w=40u l=1u ng=4 as=6.8p ad=6.8p ps=46.8u pd=46.8u
XD1 nr vss t0 t1 t2 t3 vss degeneration
* L = 2 um, because the 56 folding sources that mirror this diode put about 25 pF on vbp and a longer
* mirror made the whole bias settle in several microseconds after a code change
XM3 core vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* MIRROR REFERENCE
* the tails need L = 2 um for output resistance, because input common mode must not steer their current
* between nodes; a copy of I_b into an L = 2 um diode gives them a reference of their own length
XM17 vbn vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM18 vbn vbn vss vss sg13_lv_nmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=23.52u pd=23.52u

* START-UP
* While the core is dead, XM6 holds start high and the start-up devices charge the unit gates on vbp,
* vbn and vbpc (about 25, 60 and 7 pF) directly. The core's own branches of 2 to 3 uA took 10 us to
* slew them. start falls once XM7 carries XM6's current, 8 to 58 % of I_b.
* to ground, not into the core, so the pull on vbp is not held to the core's current
XM5 vbp start vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 20 um long, so start sits near ground at every corner and code (0.2 V at fast with code 0000 and 10 um)
XM6 start vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XM7 start core vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* a follower, so vbn stops a threshold under start, and XM18 pulls an overshoot back
XM10 vdd start vbn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascodes on during the kick, so the folding nodes fall while vbp is still held
XM11 vbpc start vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMMON-MODE REFERENCE
* one NMOS Vgs plus about 2.1 I_b through one copy of the trimmed reference; the Vgs falls with
* temperature as the drop rises, which holds vcm near 0.5 V from -40 C to 125 C for the folded units
* vcm is not buffered, because it drives only gates (cmfb references and unit cascodes); the current is
* twice what the drop needs through one copy, so the node settles in about 1 us under its 4 pF of gates
XM8 vcm vbp vdd vdd sg13_lv_pmos w=17u l=2u ng=2 as=3.23p ad=3.23p ps=20.38u pd=20.38u
XM9 vcm vcm nv vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD2 nv vss t0 t1 t2 t3 vss degeneration

* CASCODE BIAS
* a narrow diode of the cascodes' own length places the folding nodes about 0.25 V under vdd
XM19 vbpc vbpc vdd vdd sg13_lv_pmos w=0.45u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XM21 vbpc vbn vss vss sg13_lv_nmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=23.52u pd=23.52u
.ends bias
