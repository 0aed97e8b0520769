.subckt almpi carrier_p carrier_n trim_code0 trim_code1 trim_code2 trim_code3 trim_load rst_n outp outn vdda vddd vss

* CARRIER BUFFERS
XBP dp carrier_p vddd vss sg13g2_buf_4
XBN dn carrier_n vddd vss sg13g2_buf_4

* ATTENUATOR
XA dp dn xp xn vss atten

* TRIM
XT rst_n trim_load trim_code0 trim_code1 trim_code2 trim_code3 t0 t1 t2 t3 vddd vss trim_latch

* BIAS AND FILTER
XB vbn vbp vbpc vcm t0 t1 t2 t3 vdda vss bias
XF xp xn outp outn vcm vbn vbp vbpc t0 t1 t2 t3 vdda vss filter

* WIRE LOADS
XW1 xp vss cparasitic c=10f
XW2 xn vss cparasitic c=10f
XW3 vcm vss cparasitic c=60f
XW4 vbn vss cparasitic c=60f
XW5 vbp vss cparasitic c=60f
XW6 vbpc vss cparasitic c=60f
.ends almpi
