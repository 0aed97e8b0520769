.subckt cmfb outp outn vcm cmc vbn vdd vss

* SENSE PAIRS
* gates only on the signal node, so the sense adds no differential load
* long and in moderate inversion (W/L = 1), so the loop crosses over below the cmc pole
* with room for the tails at vcm near 0.5 V
* a weak-inversion pair would compress the 75 mV swing into common mode at twice the carrier
XM1 vdd outp tail1 vss sg13_lv_nmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM2 cmc vcm tail1 vss sg13_lv_nmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM3 vdd outn tail2 vss sg13_lv_nmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4 cmc vcm tail2 vss sg13_lv_nmos w=3u l=3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* TAILS
* 1.2 times the bias reference (20 um / 2 um), which keeps the three loops near 45 deg or more
XM5 tail1 vbn vss vss sg13_lv_nmos w=24u l=2u ng=4 as=4.08p ad=4.08p ps=28.68u pd=28.68u
XM6 tail2 vbn vss vss sg13_lv_nmos w=24u l=2u ng=4 as=4.08p ad=4.08p ps=28.68u pd=28.68u

* OUTPUT DIODE
* sets cmc for the folding sources' common-mode part (3.65 um / 1 um each) at the density of this diode
XM7 cmc cmc vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends cmfb
