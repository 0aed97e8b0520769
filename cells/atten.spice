.subckt atten dp dn xp xn vss

* SERIES ARMS
XR1 dp xp vss rppd w=0.5u l=393.6u
XR2 dn xn vss rppd w=0.5u l=393.6u

* SHUNT
* 41 kohm across x against 2 x 200 kohm (0.093) sets 150 mV at typical with the code held
* floating, so x takes the carrier's mean as its common mode and the filter's vcm carries no current;
* the 20 kohm source into the capacitance at x is a pole near 25 MHz that takes about 1 dB off the
* third harmonic of the carrier
XR3 xp xn vss rppd w=0.5u l=80u
.ends atten
