.subckt atten dp dn xp xn vcm vss

* SERIES ARMS
* 200 kohm keeps the shunt current into vcm near 1 uA; its distributed RC still sits above 30 MHz
XR1 dp xp vss rppd w=0.5u l=393.6u
XR2 dn xn vss rppd w=0.5u l=393.6u

* SHUNT ARMS
* 29.6 kohm against 200 kohm (0.129) makes up for the filter's loss at the held code and sets 150 mV at typical
XR3 xp vcm vss rppd w=0.5u l=58.05u
XR4 xn vcm vss rppd w=0.5u l=58.05u
.ends atten
