.subckt atten dp dn xp xn vss

* FIRST SECTION
* 60 kohm arms into 250 fF across the pair
XR1 dp mp vss rppd w=0.5u l=117.9u
XR2 dn mn vss rppd w=0.5u l=117.9u
XC1 mp mn cap_cmim w=12.8u l=12.8u

* SECOND SECTION
* 140 kohm arms into the shunt and 415 fF across x; with the first section and gm_in's gates this is
* two real poles near 5.6 and 9 MHz at typical, which take 9.5 dB more off the carrier's third
* harmonic than off its fundamental (7.7 dB with bcs passives, 10.8 dB with wcs)
XR3 mp xp vss rppd w=0.5u l=275.4u
XR4 mn xn vss rppd w=0.5u l=275.4u

* SHUNT
* 60.9 kohm across x sets 150 mV at the output at typical with the code held; the poles cost 2.6 dB
* at 4 MHz, so the ratio at DC (0.132) is higher than the ratio at the carrier (0.097)
* floating, so x takes the carrier's mean as its common mode and the filter's vcm carries no current
XR5 xp xn vss rppd w=0.5u l=119.6u
XC2 xp xn cap_cmim w=16.5u l=16.5u

* WIRE LOADS
XW1 mp vss cparasitic c=5f
XW2 mn vss cparasitic c=5f
.ends atten
