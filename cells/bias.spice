.subckt bias vbn vbp vcm t0 t1 t2 t3 vdd vss

* CONSTANT-GM CORE
* the reference resistor is a copy of the unit degeneration with the same code, so 2/gm of every pair follows the trim
XM1 vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 vbp vbn nr vss sg13_lv_nmos w=16u l=2u ng=2 as=3.04p ad=3.04p ps=19.52u pd=19.52u
XD nr vss t0 t1 t2 t3 vss degeneration
* 3 um PMOS sets the loads' fixed part to 90 % of the tails (16/3 against 6/1)
XM3 vbn vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=1.52p ad=1.52p ps=10.08u pd=10.08u
XM4 vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=1.52p ad=1.52p ps=10.08u pd=10.08u

* START-UP
* the weak pull-up holds start high until the core conducts and XM7 pulls it down
XM5 vbp start vbn vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6 start vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XM7 start vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* COMMON-MODE REFERENCE
* one NMOS Vgs at the pair's current density plus a PTAT drop of about 0.37 V
XM8 ref vbp vdd vdd sg13_lv_pmos w=9u l=2u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XM9 ref ref nv vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XR1 nv vss vss rppd w=0.5u l=181u

* COMMON-MODE BUFFER
* two-stage follower; the PMOS output sources the attenuator current that flows out of vcm in service
XM10 tail vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11 mirror vcm tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM12 stage ref tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM13 mirror mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM14 stage mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM15 vcm stage vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=3.04p ad=3.04p ps=19.52u pd=19.52u
XM16 vcm vbn vss vss sg13_lv_nmos w=8u l=2u ng=2 as=1.52p ad=1.52p ps=10.08u pd=10.08u
* Miller compensation with a nulling resistor near 1/gm of the output device
XC1 stage zero cap_cmim w=14.1u l=14.1u
XR2 zero vcm vss rppd w=0.5u l=19.4u
.ends bias
