.subckt bias vbn vbp vcm t0 t1 t2 t3 vdd vss

* CONSTANT-GM CORE
* XM1 is a replica of the input pair at its current density, and the reference resistor a copy of the
* unit degeneration with the same code, so 2/gm of every pair follows the trim and the temperature
XM1 vbn vbn vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2 vbp vbn nr vss sg13_lv_nmos w=40u l=1u ng=4 as=6.8p ad=6.8p ps=46.8u pd=46.8u
XD1 nr vss t0 t1 t2 t3 vss degeneration
* 0.33 uA/um at L = 4 um, the density of the loads' fixed part
XM3 vbn vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM4 vbp vbp vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* START-UP
* the weak pull-up holds start high until the core conducts and XM7 pulls it down
XM5 vbp start vbn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6 start vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XM7 start vbn vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* COMMON-MODE REFERENCE
* one NMOS Vgs at the pair's density plus 1.25 I_b through two copies of the trimmed reference,
* so the drop is set by the core's gm R and does not move with the code
XM8 ref vbp vdd vdd sg13_lv_pmos w=10u l=4u ng=2 as=1.9p ad=1.9p ps=12.68u pd=12.68u
XM9 ref ref nv vss sg13_lv_nmos w=5.6u l=1u ng=1 as=1.9p ad=1.9p ps=11.88u pd=11.88u
XD2 nv nw t0 t1 t2 t3 vss degeneration
XD3 nw vss t0 t1 t2 t3 vss degeneration

* COMMON-MODE BUFFER
* two-stage follower; the PMOS output sources the attenuator current that flows out of vcm in service
XM10 tail vbn vss vss sg13_lv_nmos w=7u l=1u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
XM11 mirror vcm tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM12 stage ref tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM13 mirror mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM14 stage mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM15 vcm stage vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=3.04p ad=3.04p ps=19.52u pd=19.52u
XM16 vcm vbn vss vss sg13_lv_nmos w=19u l=1u ng=2 as=3.61p ad=3.61p ps=22.88u pd=22.88u
* Miller compensation with a nulling resistor near 1/gm of the output device
XC1 stage zero cap_cmim w=14.1u l=14.1u
XR1 zero vcm vss rppd w=0.5u l=19.4u
.ends bias
