* almpi unit transconductance over the 16 trim codes

* the 10 GOhm shunts on every node hold the open middle pieces of the trim legs
.option rshunt=1e10

* SUPPLY
VA vdda 0 {vdd}
VH high 0 {vddd}

* ONE BIAS AND UNIT A CODE
* every unit has its own trimmed bias; the output sources hold a copy of vcm and read the output current
* the cmfb senses the held outputs, so cmc sits where the filter's loop puts it
XB0 vbn0 vbp0 vbpc0 vcm0 0 0 0 0 vdda 0 bias
EH0 hold0 0 vcm0 0 1
VIP0 inp0 hold0 dc 0 ac 0.5
VIN0 inn0 hold0 dc 0 ac 0.5 180
XU0 inp0 inn0 outp0 outn0 cmc0 vbn0 vbp0 vbpc0 vcm0 0 0 0 0 vdda 0 gm_unit
VOP0 outp0 hold0 0
VON0 outn0 hold0 0
XC0 outp0 outn0 vcm0 cmc0 vbn0 vdda 0 cmfb
XB1 vbn1 vbp1 vbpc1 vcm1 high 0 0 0 vdda 0 bias
EH1 hold1 0 vcm1 0 1
VIP1 inp1 hold1 dc 0 ac 0.5
VIN1 inn1 hold1 dc 0 ac 0.5 180
XU1 inp1 inn1 outp1 outn1 cmc1 vbn1 vbp1 vbpc1 vcm1 high 0 0 0 vdda 0 gm_unit
VOP1 outp1 hold1 0
VON1 outn1 hold1 0
XC1 outp1 outn1 vcm1 cmc1 vbn1 vdda 0 cmfb
XB2 vbn2 vbp2 vbpc2 vcm2 0 high 0 0 vdda 0 bias
EH2 hold2 0 vcm2 0 1
VIP2 inp2 hold2 dc 0 ac 0.5
VIN2 inn2 hold2 dc 0 ac 0.5 180
XU2 inp2 inn2 outp2 outn2 cmc2 vbn2 vbp2 vbpc2 vcm2 0 high 0 0 vdda 0 gm_unit
VOP2 outp2 hold2 0
VON2 outn2 hold2 0
XC2 outp2 outn2 vcm2 cmc2 vbn2 vdda 0 cmfb
XB3 vbn3 vbp3 vbpc3 vcm3 high high 0 0 vdda 0 bias
EH3 hold3 0 vcm3 0 1
VIP3 inp3 hold3 dc 0 ac 0.5
VIN3 inn3 hold3 dc 0 ac 0.5 180
XU3 inp3 inn3 outp3 outn3 cmc3 vbn3 vbp3 vbpc3 vcm3 high high 0 0 vdda 0 gm_unit
VOP3 outp3 hold3 0
VON3 outn3 hold3 0
XC3 outp3 outn3 vcm3 cmc3 vbn3 vdda 0 cmfb
XB4 vbn4 vbp4 vbpc4 vcm4 0 0 high 0 vdda 0 bias
EH4 hold4 0 vcm4 0 1
VIP4 inp4 hold4 dc 0 ac 0.5
VIN4 inn4 hold4 dc 0 ac 0.5 180
XU4 inp4 inn4 outp4 outn4 cmc4 vbn4 vbp4 vbpc4 vcm4 0 0 high 0 vdda 0 gm_unit
VOP4 outp4 hold4 0
VON4 outn4 hold4 0
XC4 outp4 outn4 vcm4 cmc4 vbn4 vdda 0 cmfb
XB5 vbn5 vbp5 vbpc5 vcm5 high 0 high 0 vdda 0 bias
EH5 hold5 0 vcm5 0 1
VIP5 inp5 hold5 dc 0 ac 0.5
VIN5 inn5 hold5 dc 0 ac 0.5 180
XU5 inp5 inn5 outp5 outn5 cmc5 vbn5 vbp5 vbpc5 vcm5 high 0 high 0 vdda 0 gm_unit
VOP5 outp5 hold5 0
VON5 outn5 hold5 0
XC5 outp5 outn5 vcm5 cmc5 vbn5 vdda 0 cmfb
XB6 vbn6 vbp6 vbpc6 vcm6 0 high high 0 vdda 0 bias
EH6 hold6 0 vcm6 0 1
VIP6 inp6 hold6 dc 0 ac 0.5
VIN6 inn6 hold6 dc 0 ac 0.5 180
XU6 inp6 inn6 outp6 outn6 cmc6 vbn6 vbp6 vbpc6 vcm6 0 high high 0 vdda 0 gm_unit
VOP6 outp6 hold6 0
VON6 outn6 hold6 0
XC6 outp6 outn6 vcm6 cmc6 vbn6 vdda 0 cmfb
XB7 vbn7 vbp7 vbpc7 vcm7 high high high 0 vdda 0 bias
EH7 hold7 0 vcm7 0 1
VIP7 inp7 hold7 dc 0 ac 0.5
VIN7 inn7 hold7 dc 0 ac 0.5 180
XU7 inp7 inn7 outp7 outn7 cmc7 vbn7 vbp7 vbpc7 vcm7 high high high 0 vdda 0 gm_unit
VOP7 outp7 hold7 0
VON7 outn7 hold7 0
XC7 outp7 outn7 vcm7 cmc7 vbn7 vdda 0 cmfb
XB8 vbn8 vbp8 vbpc8 vcm8 0 0 0 high vdda 0 bias
EH8 hold8 0 vcm8 0 1
VIP8 inp8 hold8 dc 0 ac 0.5
VIN8 inn8 hold8 dc 0 ac 0.5 180
XU8 inp8 inn8 outp8 outn8 cmc8 vbn8 vbp8 vbpc8 vcm8 0 0 0 high vdda 0 gm_unit
VOP8 outp8 hold8 0
VON8 outn8 hold8 0
XC8 outp8 outn8 vcm8 cmc8 vbn8 vdda 0 cmfb
XB9 vbn9 vbp9 vbpc9 vcm9 high 0 0 high vdda 0 bias
EH9 hold9 0 vcm9 0 1
VIP9 inp9 hold9 dc 0 ac 0.5
VIN9 inn9 hold9 dc 0 ac 0.5 180
XU9 inp9 inn9 outp9 outn9 cmc9 vbn9 vbp9 vbpc9 vcm9 high 0 0 high vdda 0 gm_unit
VOP9 outp9 hold9 0
VON9 outn9 hold9 0
XC9 outp9 outn9 vcm9 cmc9 vbn9 vdda 0 cmfb
XB10 vbn10 vbp10 vbpc10 vcm10 0 high 0 high vdda 0 bias
EH10 hold10 0 vcm10 0 1
VIP10 inp10 hold10 dc 0 ac 0.5
VIN10 inn10 hold10 dc 0 ac 0.5 180
XU10 inp10 inn10 outp10 outn10 cmc10 vbn10 vbp10 vbpc10 vcm10 0 high 0 high vdda 0 gm_unit
VOP10 outp10 hold10 0
VON10 outn10 hold10 0
XC10 outp10 outn10 vcm10 cmc10 vbn10 vdda 0 cmfb
XB11 vbn11 vbp11 vbpc11 vcm11 high high 0 high vdda 0 bias
EH11 hold11 0 vcm11 0 1
VIP11 inp11 hold11 dc 0 ac 0.5
VIN11 inn11 hold11 dc 0 ac 0.5 180
XU11 inp11 inn11 outp11 outn11 cmc11 vbn11 vbp11 vbpc11 vcm11 high high 0 high vdda 0 gm_unit
VOP11 outp11 hold11 0
VON11 outn11 hold11 0
XC11 outp11 outn11 vcm11 cmc11 vbn11 vdda 0 cmfb
XB12 vbn12 vbp12 vbpc12 vcm12 0 0 high high vdda 0 bias
EH12 hold12 0 vcm12 0 1
VIP12 inp12 hold12 dc 0 ac 0.5
VIN12 inn12 hold12 dc 0 ac 0.5 180
XU12 inp12 inn12 outp12 outn12 cmc12 vbn12 vbp12 vbpc12 vcm12 0 0 high high vdda 0 gm_unit
VOP12 outp12 hold12 0
VON12 outn12 hold12 0
XC12 outp12 outn12 vcm12 cmc12 vbn12 vdda 0 cmfb
XB13 vbn13 vbp13 vbpc13 vcm13 high 0 high high vdda 0 bias
EH13 hold13 0 vcm13 0 1
VIP13 inp13 hold13 dc 0 ac 0.5
VIN13 inn13 hold13 dc 0 ac 0.5 180
XU13 inp13 inn13 outp13 outn13 cmc13 vbn13 vbp13 vbpc13 vcm13 high 0 high high vdda 0 gm_unit
VOP13 outp13 hold13 0
VON13 outn13 hold13 0
XC13 outp13 outn13 vcm13 cmc13 vbn13 vdda 0 cmfb
XB14 vbn14 vbp14 vbpc14 vcm14 0 high high high vdda 0 bias
EH14 hold14 0 vcm14 0 1
VIP14 inp14 hold14 dc 0 ac 0.5
VIN14 inn14 hold14 dc 0 ac 0.5 180
XU14 inp14 inn14 outp14 outn14 cmc14 vbn14 vbp14 vbpc14 vcm14 0 high high high vdda 0 gm_unit
VOP14 outp14 hold14 0
VON14 outn14 hold14 0
XC14 outp14 outn14 vcm14 cmc14 vbn14 vdda 0 cmfb
XB15 vbn15 vbp15 vbpc15 vcm15 high high high high vdda 0 bias
EH15 hold15 0 vcm15 0 1
VIP15 inp15 hold15 dc 0 ac 0.5
VIN15 inn15 hold15 dc 0 ac 0.5 180
XU15 inp15 inn15 outp15 outn15 cmc15 vbn15 vbp15 vbpc15 vcm15 high high high high vdda 0 gm_unit
VOP15 outp15 hold15 0
VON15 outn15 hold15 0
XC15 outp15 outn15 vcm15 cmc15 vbn15 vdda 0 cmfb

* OUTPUT CONDUCTANCE
* a seventeenth unit at code 1000, inputs held and outputs driven, so its output current is go
XBG vbng vbpg vbpcg vcmg 0 0 0 high vdda 0 bias
EHG holdg 0 vcmg 0 1
XUG holdg holdg outpg outng cmcg vbng vbpg vbpcg vcmg 0 0 0 high vdda 0 gm_unit
VOPG outpg holdg dc 0 ac 0.5
VONG outng holdg dc 0 ac 0.5 180
XCG outpg outng vcmg cmcg vbng vdda 0 cmfb

.control
set num_threads=1
ac lin 1 4meg 4meg
let gm0=i(vop0)
let gm1=i(vop1)
let gm2=i(vop2)
let gm3=i(vop3)
let gm4=i(vop4)
let gm5=i(vop5)
let gm6=i(vop6)
let gm7=i(vop7)
let gm8=i(vop8)
let gm9=i(vop9)
let gm10=i(vop10)
let gm11=i(vop11)
let gm12=i(vop12)
let gm13=i(vop13)
let gm14=i(vop14)
let gm15=i(vop15)
let go=-i(vopg)
wrdata trim.txt gm0 gm1 gm2 gm3 gm4 gm5 gm6 gm7 gm8 gm9 gm10 gm11 gm12 gm13 gm14 gm15 go
.endc
.end
