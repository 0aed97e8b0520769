.subckt gm_unit inp inn outp outn cmc vbn vbp t0 t1 t2 t3 vdd vss

* INPUT PAIR
* gm/ID 20 at 8 uA per side (design/gmid/nmos.csv, L = 1 um), so 2/gm is about a quarter of the degeneration
XM1 outn inp s1 vss sg13_lv_nmos w=12u l=1u ng=2 as=2.28p ad=2.28p ps=14.8u pd=14.8u
XM2 outp inn s2 vss sg13_lv_nmos w=12u l=1u ng=2 as=2.28p ad=2.28p ps=14.8u pd=14.8u

* SPLIT TAILS
* 6x the bias diode at equal density, Vdsat about 0.15 V at 125 C (L = 2 um, gm/ID 12)
XM3 s1 vbn vss vss sg13_lv_nmos w=4.2u l=2u ng=1 as=1.43p ad=1.43p ps=9.08u pd=9.08u
XM4 s2 vbn vss vss sg13_lv_nmos w=4.2u l=2u ng=1 as=1.43p ad=1.43p ps=9.08u pd=9.08u

* DEGENERATION
XD s1 s2 t0 t1 t2 t3 vss degeneration

* LOADS
* fixed part mirrors the bias at 90 % of the tail; long for output resistance (gds/ID 0.11 /V at L = 2 um)
XM11 outn vbp vdd vdd sg13_lv_pmos w=16.5u l=2u ng=2 as=3.14p ad=3.14p ps=20.08u pd=20.08u
XM12 outp vbp vdd vdd sg13_lv_pmos w=16.5u l=2u ng=2 as=3.14p ad=3.14p ps=20.08u pd=20.08u
* common-mode part, small so that cmc stays fast
XM13 outn cmc vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14 outp cmc vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT CONDUCTANCE CANCELLATION
* a weak cross-coupled pair cancels about two thirds of the 1.2 uS output conductance, because no cascode fits in 1.08 V
* its tail is 1/40 of the bias diode, so the cancellation follows the bias current over corners
XM15 outp outn sx vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM16 outn outp sx vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM17 sx vbn vss vss sg13_lv_nmos w=0.15u l=6u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
.ends gm_unit
