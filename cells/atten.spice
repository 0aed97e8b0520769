.subckt atten dp dn xp xn vss

* SERIES ARMS
XR1 dp xp vss rppd w=0.5u l=393.6u
XR2 dn xn vss rppd w=0.5u l=393.6u

* SHUNT
* 41.2 kohm across x against 2 x 200 kohm sets 150 mV at typical with the code held and the
* extracted gyrator
* floating, so x takes the carrier's mean as its common mode and the filter's vcm carries no current
XR3 xp xn vss rppd w=0.5u l=81.05u
.ends atten
