.subckt cmfb outp outn vcm cmc vbn vdd vss

* SENSE PAIRS
* gates only on the signal node, so the sense adds no differential load
* gm/ID about 12 at 1.25 uA a device (design/gmid/nmos.csv, L = 1 um), linear over the 75 mV swing
XM1 vdd outp tail1 vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2 cmc vcm tail1 vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3 vdd outn tail2 vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 cmc vcm tail2 vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TAILS
* 2.5 uA each, 0.94 times the bias replica (5 um, 2.65 uA at typical)
XM5 tail1 vbn vss vss sg13_lv_nmos w=4.7u l=1u ng=1 as=1.6p ad=1.6p ps=10.08u pd=10.08u
XM6 tail2 vbn vss vss sg13_lv_nmos w=4.7u l=1u ng=1 as=1.6p ad=1.6p ps=10.08u pd=10.08u

* OUTPUT DIODE
* sets cmc for the unit loads' common-mode part (1.5 um / 1 um each), so that at balance each carries the 2 uA the fixed part leaves
XM7 cmc cmc vdd vdd sg13_lv_pmos w=1.9u l=1u ng=1 as=0.65p ad=0.65p ps=4.48u pd=4.48u
.ends cmfb
