.subckt bias vbn vbp vcm t0 t1 t2 t3 vdd vss

* CONSTANT-GM CORE
* XM1 is a replica of the input pair at its current density, and the reference resistor a copy of the
* unit degeneration with the same code, so 2/gm of every pair follows the trim and the temperature
XM1 core core vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2 vbp core nr vss sg13_lv_nmos w=40u l=1u ng=4 as=6.8p ad=6.8p ps=46.8u pd=46.8u
XD1 nr vss t0 t1 t2 t3 vss degeneration
* 0.33 uA/um at L = 4 um, the density of the loads' fixed part; the loads mirror these at 10/8, about half the tails
XM3 core vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 vbp vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* MIRROR REFERENCE
* the tails need L = 2 um for output resistance, because input common mode must not steer their current
* between nodes; a copy of I_b into an L = 2 um diode gives them a reference of their own length
XM17 vbn vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM18 vbn vbn vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* START-UP
* the weak pull-up holds start high until the core conducts and XM7 pulls it down
XM5 vbp start core vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6 start vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XM7 start core vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* COMMON-MODE REFERENCE
* one NMOS Vgs at twice the pair's density plus 1.4 I_b through two copies of the trimmed reference,
* so the drop is set by the core's gm R and does not move with the code
XM8 ref vbp vdd vdd sg13_lv_pmos w=11u l=4u ng=2 as=2.09p ad=2.09p ps=13.88u pd=13.88u
XM9 ref ref nv vss sg13_lv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XD2 nv nw t0 t1 t2 t3 vss degeneration
XD3 nw vss t0 t1 t2 t3 vss degeneration

* COMMON-MODE BUFFER
* two-stage follower; the PMOS output sources the attenuator current that flows out of vcm in service
XM10 tail vbn vss vss sg13_lv_nmos w=14u l=2u ng=2 as=2.66p ad=2.66p ps=17.32u pd=17.32u
XM11 mirror vcm tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM12 stage ref tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM13 mirror mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM14 stage mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM15 vcm stage vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=3.04p ad=3.04p ps=19.52u pd=19.52u
XM16 vcm vbn vss vss sg13_lv_nmos w=38u l=2u ng=4 as=6.46p ad=6.46p ps=44.72u pd=44.72u
* Miller compensation with a nulling resistor near 1/gm of the output device
XC1 stage zero cap_cmim w=14.1u l=14.1u
XR1 zero vcm vss rppd w=0.5u l=19.4u
.ends bias
