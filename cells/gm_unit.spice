.subckt gm_unit inp inn outp outn cmc vbn vbp t0 t1 t2 t3 vdd vss

* INPUT LAG
* an RC of rppd and MIM ahead of the pair gives about 5 deg of lag at 4 MHz, which cancels the loss
* from the output conductance (no cascode fits in 1.08 V); being passive, it scales with the ladder on trim
XR1 inp gp vss rppd w=0.5u l=30.4u
XR2 inn gn vss rppd w=0.5u l=30.4u
XC1 gp gn cap_cmim w=8.17u l=8.17u

* INPUT PAIR
* gm/ID about 20 at 7.5 uA per side (design/gmid/nmos.csv, L = 1 um), so 2/gm is about a quarter of the degeneration
XM1 outn gp s1 vss sg13_lv_nmos w=12u l=1u ng=2 as=2.28p ad=2.28p ps=14.8u pd=14.8u
XM2 outp gn s2 vss sg13_lv_nmos w=12u l=1u ng=2 as=2.28p ad=2.28p ps=14.8u pd=14.8u

* SPLIT TAILS
* 2.8 times the bias reference at L = 2 um, so Vdsat stays near 0.1 V and input common mode barely moves the current
XM3 s1 vbn vss vss sg13_lv_nmos w=28u l=2u ng=4 as=4.76p ad=4.76p ps=33.36u pd=33.36u
XM4 s2 vbn vss vss sg13_lv_nmos w=28u l=2u ng=4 as=4.76p ad=4.76p ps=33.36u pd=33.36u

* DEGENERATION
XD s1 s2 t0 t1 t2 t3 vss degeneration

* LOADS
* fixed part carries about half the tail, so the common-mode loop has gain and range at every corner; L = 4 um for gds at 125 C
XM11 outn vbp vdd vdd sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM12 outp vbp vdd vdd sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* common-mode part, the other half
XM13 outn cmc vdd vdd sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM14 outp cmc vdd vdd sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends gm_unit
