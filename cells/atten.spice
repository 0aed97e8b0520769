.subckt atten dp dn xp xn vcm vss

* SERIES ARMS
* 200 kohm keeps the shunt current into vcm near 1 uA; its distributed RC still sits above 30 MHz
XR1 dp xp vss rppd w=0.5u l=393.6u
XR2 dn xn vss rppd w=0.5u l=393.6u

* SHUNT ARMS
* 26 kohm against 200 kohm (0.115) sets 150 mV at typical with the code held
XR3 xp vcm vss rppd w=0.5u l=50.9u
XR4 xn vcm vss rppd w=0.5u l=50.9u
.ends atten
