.subckt atten dp dn xp xn vss

* SERIES ARMS
XR1 dp xp vss rppd w=0.5u l=393.6u
XR2 dn xn vss rppd w=0.5u l=393.6u

* SHUNT
* 42.7 kohm across x against 2 x 200 kohm (0.096) sets 150 mV at typical with the code held and the
* extracted gyrator
* floating, so x takes the carrier's mean as its common mode and the filter's vcm carries no current;
* the 20 kohm source into about 85 fF at x (gm_in's input lag and gates, and the wiring) is a pole near
* 90 MHz, which takes under 0.1 dB off the third harmonic at 12 MHz
XR3 xp xn vss rppd w=0.5u l=83.73u
.ends atten
