.subckt cmfb outp outn vcm cmc vbn vdd vss

* SENSE PAIRS
* gates only on the signal node, so the sense adds no differential load
* gm/ID about 12 at 1.25 uA a device (design/gmid/nmos.csv, L = 1 um), linear over the 75 mV swing
XM1 vdd outp tail1 vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2 cmc vcm tail1 vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3 vdd outn tail2 vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM4 cmc vcm tail2 vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TAILS
* 2.5 uA each, 1.25 times the bias diode (2 um / 3.9 uA)
XM5 tail1 vbn vss vss sg13_lv_nmos w=1.3u l=2u ng=1 as=0.44p ad=0.44p ps=3.28u pd=3.28u
XM6 tail2 vbn vss vss sg13_lv_nmos w=1.3u l=2u ng=1 as=0.44p ad=0.44p ps=3.28u pd=3.28u

* OUTPUT DIODE
* sets cmc for the unit loads' common-mode part (1 um / 1 um each), about four times its own width
XM7 cmc cmc vdd vdd sg13_lv_pmos w=1.8u l=1u ng=1 as=0.61p ad=0.61p ps=4.28u pd=4.28u
.ends cmfb
