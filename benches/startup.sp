* almpi bias start-up from a ramped vdda
.param ramp_us=0.1 code_high=1
.param settle_window_us=40

* SUPPLIES
* the ramped copy starts from zero; the held copy solves the live point that the ramp must reach
VA vdda 0 pwl(0 0 {ramp_us*1u} {vdd})
VL vlive 0 {vdd}
VR ramp_end 0 {ramp_us*1u}

* DEVICES UNDER TEST
* mid code 1000; the code bit follows its own supply, as the latch output does
XB vbn vbp vbpc vcm 0 0 0 vdda vdda 0 bias
XL vbn_live vbp_live vbpc_live vcm_live 0 0 0 vlive vlive 0 bias

* LOADS
* the vcm and bias wires of the filter, as estimated in the top level
XWA vcm 0 cparasitic c=60f
XWB vcm_live 0 cparasitic c=60f

.tran 20n {(ramp_us+settle_window_us)*1u}

.control
set num_threads=1
run
let finish=time[length(time)-1]
let ramp=v(ramp_end)
let err=abs(i(va)/i(vl)-1)
meas tran live_a find i(vl) at=$&finish
meas tran end_err find err at=$&finish
meas tran last_out when err=0.02 cross=last
let live_ua=-live_a*1e6
* a dead live point or a ramp that never arrives reads as 1000 us; a live bias alone draws 12 to 20 uA
* over the corners and a dead core only leakage, hence the 5 to 80 uA window
if (live_ua < 5) | (live_ua > 80) | (end_err > 0.02)
  let settle_us=1000
else
  let settle_us=(last_out-ramp[0])*1e6
  if settle_us < 0
    let settle_us=0
  end
end
print live_ua end_err settle_us
.endc
.end
