.subckt gyrator v1p v1n v2p v2n lp ln vcm vbn vbp vbpc t0 t1 t2 t3 cm1 cm2 cml cm1_fb cm2_fb cml_fb vdd vss

* A1, NODE 1 TO NODE L, +4 UNITS
XA1_1 v1p v1n lp ln cml vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XA1_2 v1p v1n lp ln cml vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XA1_3 v1p v1n lp ln cml vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XA1_4 v1p v1n lp ln cml vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit

* A2, NODE 2 TO NODE L, -2 UNITS
XA2_1 v2n v2p lp ln cml vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XA2_2 v2n v2p lp ln cml vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit

* B1, NODE L TO NODE 1, -5 UNITS
XB1_1 ln lp v1p v1n cm1 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XB1_2 ln lp v1p v1n cm1 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XB1_3 ln lp v1p v1n cm1 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XB1_4 ln lp v1p v1n cm1 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XB1_5 ln lp v1p v1n cm1 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit

* B2, NODE L TO NODE 2, +10 UNITS
XB2_1 lp ln v2p v2n cm2 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XB2_2 lp ln v2p v2n cm2 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XB2_3 lp ln v2p v2n cm2 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XB2_4 lp ln v2p v2n cm2 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XB2_5 lp ln v2p v2n cm2 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XB2_6 lp ln v2p v2n cm2 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XB2_7 lp ln v2p v2n cm2 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XB2_8 lp ln v2p v2n cm2 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XB2_9 lp ln v2p v2n cm2 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit
XB2_10 lp ln v2p v2n cm2 vbn vbp vbpc vcm t0 t1 t2 t3 vdd vss gm_unit

* COMMON-MODE FEEDBACK
* slices in parallel: one for node 1, two for node L, four for node 2
* each output leaves on its own _fb port and is joined to its load-gate net in the filter, where cmloop opens it
XCML1 lp ln vcm cml_fb vbn vdd vss cmfb
XCML2 lp ln vcm cml_fb vbn vdd vss cmfb
XCM1_1 v1p v1n vcm cm1_fb vbn vdd vss cmfb
XCM2_1 v2p v2n vcm cm2_fb vbn vdd vss cmfb
XCM2_2 v2p v2n vcm cm2_fb vbn vdd vss cmfb
XCM2_3 v2p v2n vcm cm2_fb vbn vdd vss cmfb
XCM2_4 v2p v2n vcm cm2_fb vbn vdd vss cmfb
.ends gyrator
