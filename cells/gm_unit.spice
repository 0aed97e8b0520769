.subckt gm_unit inp inn outp outn cmc vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss

* INPUT LAG
* 10 kohm into each gate lags the unit about 0.5 deg at 4 MHz, which cancels the lead that the drawn
* wiring of the trim legs adds to the gyrator's units
XRI1 inp g1 vss rppd w=0.5u l=19.42u
XRI2 inn g2 vss rppd w=0.5u l=19.42u

* INPUT PAIR
* the pair's drains are folded into PMOS cascodes, so its own low gds no longer sets the output conductance
* 14 um keeps Vgs low enough for the tails at -40 C with vcm near 0.5 V
XM1 fn g1 s1 vss sg13_lv_nmos w=14u l=1u ng=2 as=2p ad=2p ps=13.38u pd=13.38u
XM2 fp g2 s2 vss sg13_lv_nmos w=14u l=1u ng=2 as=2p ad=2p ps=13.38u pd=13.38u

* SPLIT TAILS
* 2.1 times the 2 um reference, so Vdsat stays low and input common mode barely moves the current
XM3 s1 vbn vss vss sg13_lv_nmos w=42u l=2u ng=4 as=5.44p ad=5.44p ps=36.68u pd=36.68u
XM4 s2 vbn vss vss sg13_lv_nmos w=42u l=2u ng=4 as=5.44p ad=5.44p ps=36.68u pd=36.68u

* DEGENERATION
XD s1 s2 t0 t1 t2 t3 vss degeneration

* FOLDING SOURCES
* fixed part on vbp carries about three quarters, sized so that the common-mode part sits mid-range at
* every corner; the common-mode part on cmc keeps the loops slow enough for 45 deg
XM5 fn vbp vdd vdd sg13_lv_pmos w=30u l=2u ng=2 as=5.7p ad=5.7p ps=34.76u pd=34.76u
XM6 fp vbp vdd vdd sg13_lv_pmos w=30u l=2u ng=2 as=5.7p ad=5.7p ps=34.76u pd=34.76u
XM7 fn cmc vdd vdd sg13_lv_pmos w=3.65u l=1u ng=1 as=1.24p ad=1.24p ps=8.08u pd=8.08u
XM8 fp cmc vdd vdd sg13_lv_pmos w=3.65u l=1u ng=1 as=1.24p ad=1.24p ps=8.08u pd=8.08u

* PMOS CASCODES
* wide and short for a low Vdsat at 125 C and a folding pole far above 12 MHz
XM9 outn vbpc fn vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=6.08p ad=6.08p ps=36.56u pd=36.56u
XM10 outp vbpc fp vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=6.08p ad=6.08p ps=36.56u pd=36.56u

* OUTPUT SINKS
* the cascode gates sit on vcm, which leaves the sinks about Vgs less the output swing at every corner
XM11 outn vcm kn vss sg13_lv_nmos w=8u l=1u ng=2 as=1.52p ad=1.52p ps=10.28u pd=10.28u
XM12 outp vcm kp vss sg13_lv_nmos w=8u l=1u ng=2 as=1.52p ad=1.52p ps=10.28u pd=10.28u
* 1.7 times the reference, which leaves the cascodes more current than the 3 uA signal peak
XM13 kn vbn vss vss sg13_lv_nmos w=28u l=2u ng=2 as=5.32p ad=5.32p ps=32.76u pd=32.76u
XM14 kp vbn vss vss sg13_lv_nmos w=28u l=2u ng=2 as=5.32p ad=5.32p ps=32.76u pd=32.76u
.ends gm_unit
