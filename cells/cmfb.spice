.subckt cmfb outp outn vcm cmc vbn vdd vss

* SENSE PAIRS
* gates only on the signal node, so the sense adds no differential load
* long and near strong inversion (2.5 uA a device, W/L = 1/3), so the loop crosses over below the cmc pole
* with room for the tails at 125 C
* a weak-inversion pair would compress the 75 mV swing into common mode at twice the carrier
XM1 vdd outp tail1 vss sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 cmc vcm tail1 vss sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3 vdd outn tail2 vss sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 cmc vcm tail2 vss sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TAILS
* 5 uA each, 1.9 times the bias reference (10 um / 2 um, 2.65 uA at typical)
XM5 tail1 vbn vss vss sg13_lv_nmos w=18.8u l=2u ng=2 as=3.57p ad=3.57p ps=22.66u pd=22.66u
XM6 tail2 vbn vss vss sg13_lv_nmos w=18.8u l=2u ng=2 as=3.57p ad=3.57p ps=22.66u pd=22.66u

* OUTPUT DIODE
* sets cmc for the unit loads' common-mode part (3 um / 1 um each), so that at balance each carries the 3.8 uA the fixed part leaves
XM7 cmc cmc vdd vdd sg13_lv_pmos w=3.9u l=1u ng=1 as=1.33p ad=1.33p ps=8.48u pd=8.48u
.ends cmfb
