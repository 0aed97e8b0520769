import math
import os
import re

import numpy as np

from benches import common, measure
from benches.headroom import subcircuit

RESET_CODE = 8
BAND = 0.02
# twice the start-up limit, so a late excursion out of the band is seen
WINDOW_US = 20
POINTS = 2000
# a live bias alone draws 9 to 31 uA over the corners, crossings and codes, a dead core only leakage
LIVE_UA = (5, 80)
NOT_STARTED_US = 1000.0
RESULTS = "startup.txt"


# SETTLING

def settle_after(time, current, final, ramp_end, band=BAND):
    """Time after `ramp_end` from which `current` stays within `band` of `final`, or None if the
    record ends outside the band. The last crossing into the band is interpolated."""
    time, current = measure.checked_record(time, current)
    if not (math.isfinite(final) and final > 0):
        raise ValueError("the final current must be positive")
    if not time[0] <= ramp_end < time[-1]:
        raise ValueError("the ramp must end inside the record")
    error = np.abs(current / final - 1)
    if error[-1] > band:
        return None
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    share = (error[last] - band) / (error[last] - error[last + 1])
    crossing = time[last] + share * (time[last + 1] - time[last])
    return max(crossing - ramp_end, 0.0)


# DECK

def top_wire_loads():
    """The wire loads of almpi's top level, on the nets that this deck gives the same names."""
    _, body = subcircuit((common.ROOT / "cells/almpi.spice").read_text(), "almpi")
    loads = [re.sub(r"\bvss\b", "0", line.strip()) for line in body if line.strip().upper().startswith("XW")]
    if not loads:
        raise SystemExit("almpi's top level has no wire loads")
    return "\n".join(loads)


def transient(corner, ramp_us, code):
    """almpi's trim latch, attenuator, bias and filter from zero with both supplies ramped and no
    carrier. The bias has its own meter, and a held copy of the bias alone gives the live point,
    which the filter's gates do not move at DC."""
    ramp = ramp_us * 1e-6
    stop = ramp + WINDOW_US * 1e-6
    bits = common.code_bits(code)
    pins = "\n".join(f"R{bit} {'vddd' if level else '0'} code{bit} 1k" for bit, level in enumerate(bits))
    live = " ".join("vlive_d" if level else "0" for level in bits)
    return common.deck_start("almpi bias start-up under the filter", corner) + f"""
* SUPPLIES
VA vdda 0 pwl(0 0 {ramp:.6g} {{vdd}})
VD vddd 0 pwl(0 0 {ramp:.6g} {{vddd}})
VM vdda vdda_bias 0

* CARRIER DRIVE
* no carrier, so each buffer output sits at vddd/2 behind the buffer's output resistance
RP1 vddd dp {2 * common.SOURCE_OHMS}
RP2 dp 0 {2 * common.SOURCE_OHMS}
RN1 vddd dn {2 * common.SOURCE_OHMS}
RN2 dn 0 {2 * common.SOURCE_OHMS}

* TRIM PINS
* the latch is transparent, so its outputs follow the pin code up the vddd ramp
RRST vddd rst_n 1k
RLOAD vddd trim_load 1k
{pins}

* DEVICE UNDER TEST
XA dp dn xp xn 0 atten
XT rst_n trim_load code0 code1 code2 code3 t0 t1 t2 t3 vddd 0 trim_latch
XB vbn vbp vbpc vcm t0 t1 t2 t3 vdda_bias 0 bias
XF xp xn outp outn vcm vbn vbp vbpc t0 t1 t2 t3 vdda 0 filter

* TOP-LEVEL WIRE LOADS
{top_wire_loads()}

* COIL-DRIVER INPUT
XLP outp 0 cap_cmim w=25.8u l=25.8u
XLN outn 0 cap_cmim w=25.8u l=25.8u

* LIVE POINT
VL vlive 0 {{vdd}}
VLD vlive_d 0 {{vddd}}
XL vbn_live vbp_live vbpc_live vcm_live {live} vlive 0 bias
XWL vcm_live 0 cparasitic c=60f

.control
set num_threads=1
save i(vm) i(vl)
tran 10n {stop:.6g} 0 {stop / POINTS:.6g}
let bias=i(vm)
let live=-i(vl)
wrdata {RESULTS} bias live
.endc
.end
"""


def report(folder, ramp_us):
    time, bias, live = measure.read_table(folder / RESULTS, 2)
    final = float(live[-1])
    live_ua = final * 1e6
    print(f"live_ua = {live_ua:.3f}")
    print(f"peak_pct = {100 * np.max(bias) / final:.1f}")
    print(f"end_err_pct = {100 * abs(bias[-1] / final - 1):.4f}")
    if not LIVE_UA[0] <= live_ua <= LIVE_UA[1]:
        print("the held bias is not at a live point")
        settle_us = NOT_STARTED_US
    else:
        settled = settle_after(time, bias, final, ramp_us * 1e-6)
        if settled is None:
            print("the bias current ends outside the band")
            settle_us = NOT_STARTED_US
        else:
            settle_us = settled * 1e6
    print(f"settle_us = {settle_us:.4f}")


def main():
    corner = common.corner_from_environment()
    ramp_us = float(os.environ.get("SIGNOFF_RAMP_US", "0.1"))
    code = float(os.environ.get("SIGNOFF_CODE", RESET_CODE))
    if code != int(code):
        raise SystemExit(f"trim code {code} is not a whole number")
    print(f"code = {int(code)}")
    common.run(transient(corner, ramp_us, int(code)), corner.folder, "startup")
    report(corner.folder, ramp_us)


if __name__ == "__main__":
    main()
