.subckt filter xp xn outp outn vcm vbn vbp vbpc t0 t1 t2 t3 vdd vss

* GM_IN, +2 UNITS
XIN1 xp xn v1p v1n cm1 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XIN2 xp xn v1p v1n cm1 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit

* GM_S, NODE 1 TERMINATION
XS1 v1n v1p v1p v1n cm1 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit

* GM_L, NODE 2 TERMINATION
XL1 outn outp outp outn cm2 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XL2 outn outp outp outn cm2 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XL3 outn outp outp outn cm2 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XL4 outn outp outp outn cm2 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit

* GYRATOR
XG v1p v1n outp outn lp ln vcm vbn vbp vbpc t0 t1 t2 t3 cm1 cm2 cml cm1 cm2 cml vdd vss gyrator

* LADDER CAPACITORS
* floating, so each counts once in the differential mode; C2 is short by half the 1 pF a side load
XC1 v1p v1n cap_cmim w=38.12u l=38.12u
* node 1 has no external load, so 1.9 pF a side to ground slows its common-mode loop; C1 is smaller by half of it
XCG1 v1p vss cap_cmim w=35.7u l=35.7u
XCG2 v1n vss cap_cmim w=35.7u l=35.7u
* nodes L and 2 get 1.5 and 1 pF a side to ground for the same reason, and CL and C2 are smaller by half of it
XCGL1 lp vss cap_cmim w=31.4u l=31.4u
XCGL2 ln vss cap_cmim w=31.4u l=31.4u
XCL lp ln cap_cmim w=43.20u l=43.20u
XCG3 outp vss cap_cmim w=25.5u l=25.5u
XCG4 outn vss cap_cmim w=25.5u l=25.5u
XC2 outp outn cap_cmim w=57.73u l=57.73u

* WIRE LOADS
XW1 v1p vss cparasitic c=40f
XW2 v1n vss cparasitic c=40f
XW3 outp vss cparasitic c=40f
XW4 outn vss cparasitic c=40f
XW5 cm1 vss cparasitic c=15f
XW6 cm2 vss cparasitic c=20f
.ends filter
