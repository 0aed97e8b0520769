.subckt bias vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss

* CONSTANT-GM CORE
* the reference is a copy of the unit degeneration with the same code, so 2/gm of every pair follows the
* trim and the temperature; XM1 runs at a higher density than the pairs, which keeps the trim range at
* every corner
* XM1B stacks a second diode on XM1, whose top gives XM2C its gate; XM2's drain then sits one XM1 Vgs
* above ground, as XM1's does, instead of following vbp and the supply (at L = 1 um XM2 has a gm/gds
* near 23, and without the cascode I_b moved 4 % from 1.2 V to 1.08 V)
XM1 core core vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM1B ctop ctop core vss sg13_lv_nmos w=20u l=0.5u ng=2 as=3.4p ad=3.4p ps=23.4u pd=23.4u
* K = 32, so that the degeneration, now 1.4 times longer, still carries about the current of the first bias
XM2 x2 core nr vss sg13_lv_nmos w=160u l=1u ng=16 as=27.2p ad=27.2p ps=187.2u pd=187.2u
XM2C vbp ctop x2 vss sg13_lv_nmos w=20u l=0.5u ng=2 as=3.4p ad=3.4p ps=23.4u pd=23.4u
XD1 nr vss t0 t1 t2 t3 vss degeneration
* L = 2 um, because the 56 folding sources that mirror this diode put about 25 pF on vbp and a longer
* mirror made the whole bias settle in several microseconds after a code change
XM3 ctop vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* MIRROR REFERENCE
* the tails need L = 2 um for output resistance, because input common mode must not steer their current
* between nodes; a copy of I_b into an L = 2 um diode gives them a reference of their own length
XM17 vbn vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM18 vbn vbn vss vss sg13_lv_nmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=23.52u pd=23.52u

* START-UP
* the weak pull-up holds start high until the core conducts and XM7 pulls it down
XM5 vbp start ctop vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6 start vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XM7 start core vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* COMMON-MODE REFERENCE
* one NMOS Vgs plus 1.5 I_b through one copy of the trimmed reference; the Vgs falls with temperature
* as the drop rises, which holds vcm between 0.53 and 0.59 V at slow for the folded units
* vcm is not buffered, because it drives only gates (cmfb references and unit cascodes)
XM8 vcm vbp vdd vdd sg13_lv_pmos w=12u l=2u ng=2 as=2.28p ad=2.28p ps=14.38u pd=14.38u
XM9 vcm vcm nv vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XD2 nv vss t0 t1 t2 t3 vss degeneration

* CASCODE BIAS
* a narrow diode of the cascodes' own length places the folding nodes about 0.25 V under vdd
XM19 vbpc vbpc vdd vdd sg13_lv_pmos w=0.45u l=0.5u ng=1 as=0.15p ad=0.15p ps=1.58u pd=1.58u
XM21 vbpc vbn vss vss sg13_lv_nmos w=20u l=2u ng=2 as=3.8p ad=3.8p ps=23.52u pd=23.52u
.ends bias
