* almpi common-mode loops, each broken at cmc between its cmfb and the unit loads

* the 1 TOhm shunts help the operating point at slow_cold, where gmin and source stepping fail
.option rshunt=1e12

* SUPPLY AND BIAS
VA vdda 0 {vdd}
VH high 0 {vddd}
XB vbn vbp vcm 0 0 0 high vdda 0 bias

* HELD NODES
* outputs of the loading units and drains of the replica gates sit at vcm through this copy,
* so their currents do not load the bias buffer as they never would in the filter
EHOLD hold 0 vcm 0 1

* Every loop holds the units that drive its node, the units and sense inputs that load it, its ladder
* capacitor and its wire loads. Inputs from other nodes sit at vcm, and loading units write into held outputs.

* 1
XC1_1 v1p v1n vcm cmc1_fb vbn vdda 0 cmfb
LBRK1 cmc1_fb cmc1_g 1G
CINJ1 cmc1_g drive1 1
VDRV1 drive1 0 dc 0 ac 0
XRP1_1 replica1 cmc1_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP1_2 replica1 cmc1_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP1_3 replica1 cmc1_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP1_4 replica1 cmc1_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP1_5 replica1 cmc1_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP1_6 replica1 cmc1_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP1_7 replica1 cmc1_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP1_8 replica1 cmc1_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP1_9 replica1 cmc1_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP1_10 replica1 cmc1_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP1_11 replica1 cmc1_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP1_12 replica1 cmc1_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP1_13 replica1 cmc1_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP1_14 replica1 cmc1_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP1_15 replica1 cmc1_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP1_16 replica1 cmc1_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
VRP1 replica1 hold 0
X1IN1 vcm vcm v1p v1n cmc1_g vbn vbp 0 0 0 high vdda 0 gm_unit
X1IN2 vcm vcm v1p v1n cmc1_g vbn vbp 0 0 0 high vdda 0 gm_unit
X1S1 v1n v1p v1p v1n cmc1_g vbn vbp 0 0 0 high vdda 0 gm_unit
X1B11 vcm vcm v1p v1n cmc1_g vbn vbp 0 0 0 high vdda 0 gm_unit
X1B12 vcm vcm v1p v1n cmc1_g vbn vbp 0 0 0 high vdda 0 gm_unit
X1B13 vcm vcm v1p v1n cmc1_g vbn vbp 0 0 0 high vdda 0 gm_unit
X1B14 vcm vcm v1p v1n cmc1_g vbn vbp 0 0 0 high vdda 0 gm_unit
X1B15 vcm vcm v1p v1n cmc1_g vbn vbp 0 0 0 high vdda 0 gm_unit
X1A11 v1p v1n held1p held1n vbp vbn vbp 0 0 0 high vdda 0 gm_unit
X1A12 v1p v1n held1p held1n vbp vbn vbp 0 0 0 high vdda 0 gm_unit
X1A13 v1p v1n held1p held1n vbp vbn vbp 0 0 0 high vdda 0 gm_unit
X1A14 v1p v1n held1p held1n vbp vbn vbp 0 0 0 high vdda 0 gm_unit
VH1P held1p hold 0
VH1N held1n hold 0
XC1 v1p v1n cap_cmim w=35.6u l=35.6u
XCG1 v1p 0 cap_cmim w=27.9u l=27.9u
XCG2 v1n 0 cap_cmim w=27.9u l=27.9u
XW1P v1p 0 cparasitic c=40f
XW1N v1n 0 cparasitic c=40f

* L
XCl_1 lp ln vcm cmcl_fb vbn vdda 0 cmfb
XCl_2 lp ln vcm cmcl_fb vbn vdda 0 cmfb
LBRKl cmcl_fb cmcl_g 1G
CINJl cmcl_g drivel 1
VDRVl drivel 0 dc 0 ac 0
XRPl_1 replical cmcl_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRPl_2 replical cmcl_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRPl_3 replical cmcl_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRPl_4 replical cmcl_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRPl_5 replical cmcl_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRPl_6 replical cmcl_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRPl_7 replical cmcl_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRPl_8 replical cmcl_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRPl_9 replical cmcl_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRPl_10 replical cmcl_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRPl_11 replical cmcl_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRPl_12 replical cmcl_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
VRPl replical hold 0
XlA11 vcm vcm lp ln cmcl_g vbn vbp 0 0 0 high vdda 0 gm_unit
XlA12 vcm vcm lp ln cmcl_g vbn vbp 0 0 0 high vdda 0 gm_unit
XlA13 vcm vcm lp ln cmcl_g vbn vbp 0 0 0 high vdda 0 gm_unit
XlA14 vcm vcm lp ln cmcl_g vbn vbp 0 0 0 high vdda 0 gm_unit
XlA21 vcm vcm lp ln cmcl_g vbn vbp 0 0 0 high vdda 0 gm_unit
XlA22 vcm vcm lp ln cmcl_g vbn vbp 0 0 0 high vdda 0 gm_unit
XlB11 ln lp heldlp heldln vbp vbn vbp 0 0 0 high vdda 0 gm_unit
XlB12 ln lp heldlp heldln vbp vbn vbp 0 0 0 high vdda 0 gm_unit
XlB13 ln lp heldlp heldln vbp vbn vbp 0 0 0 high vdda 0 gm_unit
XlB14 ln lp heldlp heldln vbp vbn vbp 0 0 0 high vdda 0 gm_unit
XlB15 ln lp heldlp heldln vbp vbn vbp 0 0 0 high vdda 0 gm_unit
XlB21 lp ln heldlp heldln vbp vbn vbp 0 0 0 high vdda 0 gm_unit
XlB22 lp ln heldlp heldln vbp vbn vbp 0 0 0 high vdda 0 gm_unit
XlB23 lp ln heldlp heldln vbp vbn vbp 0 0 0 high vdda 0 gm_unit
XlB24 lp ln heldlp heldln vbp vbn vbp 0 0 0 high vdda 0 gm_unit
XlB25 lp ln heldlp heldln vbp vbn vbp 0 0 0 high vdda 0 gm_unit
XlB26 lp ln heldlp heldln vbp vbn vbp 0 0 0 high vdda 0 gm_unit
XlB27 lp ln heldlp heldln vbp vbn vbp 0 0 0 high vdda 0 gm_unit
XlB28 lp ln heldlp heldln vbp vbn vbp 0 0 0 high vdda 0 gm_unit
XlB29 lp ln heldlp heldln vbp vbn vbp 0 0 0 high vdda 0 gm_unit
XlB210 lp ln heldlp heldln vbp vbn vbp 0 0 0 high vdda 0 gm_unit
VHlP heldlp hold 0
VHlN heldln hold 0
XCL lp ln cap_cmim w=43.4u l=43.4u
XWlP lp 0 cparasitic c=40f
XWlN ln 0 cparasitic c=40f

* 2
XC2_1 v2p v2n vcm cmc2_fb vbn vdda 0 cmfb
XC2_2 v2p v2n vcm cmc2_fb vbn vdda 0 cmfb
XC2_3 v2p v2n vcm cmc2_fb vbn vdda 0 cmfb
XC2_4 v2p v2n vcm cmc2_fb vbn vdda 0 cmfb
LBRK2 cmc2_fb cmc2_g 1G
CINJ2 cmc2_g drive2 1
VDRV2 drive2 0 dc 0 ac 0
XRP2_1 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_2 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_3 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_4 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_5 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_6 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_7 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_8 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_9 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_10 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_11 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_12 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_13 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_14 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_15 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_16 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_17 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_18 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_19 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_20 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_21 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_22 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_23 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_24 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_25 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_26 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_27 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRP2_28 replica2 cmc2_fb vdda vdda sg13_lv_pmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
VRP2 replica2 hold 0
X2B21 vcm vcm v2p v2n cmc2_g vbn vbp 0 0 0 high vdda 0 gm_unit
X2B22 vcm vcm v2p v2n cmc2_g vbn vbp 0 0 0 high vdda 0 gm_unit
X2B23 vcm vcm v2p v2n cmc2_g vbn vbp 0 0 0 high vdda 0 gm_unit
X2B24 vcm vcm v2p v2n cmc2_g vbn vbp 0 0 0 high vdda 0 gm_unit
X2B25 vcm vcm v2p v2n cmc2_g vbn vbp 0 0 0 high vdda 0 gm_unit
X2B26 vcm vcm v2p v2n cmc2_g vbn vbp 0 0 0 high vdda 0 gm_unit
X2B27 vcm vcm v2p v2n cmc2_g vbn vbp 0 0 0 high vdda 0 gm_unit
X2B28 vcm vcm v2p v2n cmc2_g vbn vbp 0 0 0 high vdda 0 gm_unit
X2B29 vcm vcm v2p v2n cmc2_g vbn vbp 0 0 0 high vdda 0 gm_unit
X2B210 vcm vcm v2p v2n cmc2_g vbn vbp 0 0 0 high vdda 0 gm_unit
X2L1 v2n v2p v2p v2n cmc2_g vbn vbp 0 0 0 high vdda 0 gm_unit
X2L2 v2n v2p v2p v2n cmc2_g vbn vbp 0 0 0 high vdda 0 gm_unit
X2L3 v2n v2p v2p v2n cmc2_g vbn vbp 0 0 0 high vdda 0 gm_unit
X2L4 v2n v2p v2p v2n cmc2_g vbn vbp 0 0 0 high vdda 0 gm_unit
X2A21 v2n v2p held2p held2n vbp vbn vbp 0 0 0 high vdda 0 gm_unit
X2A22 v2n v2p held2p held2n vbp vbn vbp 0 0 0 high vdda 0 gm_unit
VH2P held2p hold 0
VH2N held2n hold 0
XC2 v2p v2n cap_cmim w=54.0u l=54.0u
XLP v2p 0 cap_cmim w=25.8u l=25.8u
XLN v2n 0 cap_cmim w=25.8u l=25.8u
XW2P v2p 0 cparasitic c=40f
XW2N v2n 0 cparasitic c=40f

.control
set num_threads=1
* one loop at a time, because the loops share vcm
* at AC the 1 GH inductor opens the loop; the cmfb side keeps a replica of the load gates it drives
alter vdrv1 ac=1
ac dec 40 10k 2g
alter vdrv1 ac=0
let gain=-v(cmc1_fb)/v(cmc1_g)
let level=db(gain)
let phase=180/pi*cph(gain)
meas ac cross when level=0 fall=1
meas ac turn find phase at=$&cross
let pm1_deg=180+turn
* a loop whose low-frequency gain is not negative feedback reads as -180
if abs(phase[0]) > 90
  let pm1_deg=-180
end
let dc1_db=level[0]
print dc1_db pm1_deg
alter vdrvl ac=1
ac dec 40 10k 2g
alter vdrvl ac=0
let gain=-v(cmcl_fb)/v(cmcl_g)
let level=db(gain)
let phase=180/pi*cph(gain)
meas ac cross when level=0 fall=1
meas ac turn find phase at=$&cross
let pml_deg=180+turn
* a loop whose low-frequency gain is not negative feedback reads as -180
if abs(phase[0]) > 90
  let pml_deg=-180
end
let dcl_db=level[0]
print dcl_db pml_deg
alter vdrv2 ac=1
ac dec 40 10k 2g
alter vdrv2 ac=0
let gain=-v(cmc2_fb)/v(cmc2_g)
let level=db(gain)
let phase=180/pi*cph(gain)
meas ac cross when level=0 fall=1
meas ac turn find phase at=$&cross
let pm2_deg=180+turn
* a loop whose low-frequency gain is not negative feedback reads as -180
if abs(phase[0]) > 90
  let pm2_deg=-180
end
let dc2_db=level[0]
print dc2_db pm2_deg
.endc
.end
