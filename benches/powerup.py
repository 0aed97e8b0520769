import math

import numpy as np
from scipy.interpolate import CubicSpline

from benches import common, measure
from benches.headroom import connections, subcircuit

PERIOD = 1 / common.TARGET_HZ
RAMP = 5e-6
RESET_ENDS = 5.5e-6
LOAD_STARTS = 6e-6
LOAD_ENDS = 6.5e-6
STOP = 20e-6
BAND = 0.05
FINAL_PERIODS = 4
# The mid code is loaded rather than the searched one: the search costs a 16-code AC run, and
# neither the settling of the amplitude nor the node common modes depend on where in the trim
# range the peak sits.
CODE = 8


# PERIOD BY PERIOD

def period_amplitudes(time, signal, frequency, start=0.0, points=256):
    """Start times and fundamental amplitudes of every whole period of `frequency` from `start`."""
    time, signal = measure.checked_record(time, signal)
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError("frequency must be positive")
    period = 1 / frequency
    # the first saved point may lie a step after zero
    if start < time[0] - 1e-3 * period:
        raise ValueError("start lies before the record")
    count = int(math.floor((time[-1] - start) / period * (1 + 1e-9)))
    if count < 1:
        raise ValueError("the record holds no whole period")

    spline = CubicSpline(time, signal)
    phase = np.exp(-2j * np.pi * np.arange(points) / points)
    starts = start + period * np.arange(count)
    amplitudes = np.array([2 * abs(np.sum(spline(begin + period * np.arange(points) / points) * phase)) / points
                           for begin in starts])
    return starts, amplitudes


def settle_time(starts, amplitudes, band=BAND, final_periods=FINAL_PERIODS):
    """Time from which every period's amplitude stays within `band` of the final value, and that value.

    The final value is the mean of the last periods; if they spread by more than a fifth of the
    band, or the amplitude is nil, the record ends before settling and the time is None.
    """
    starts = np.asarray(starts, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if starts.ndim != 1 or starts.shape != amplitudes.shape or starts.size <= final_periods:
        raise ValueError(f"need more than {final_periods} periods")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(amplitudes))):
        raise ValueError("non-finite period")
    final = float(np.mean(amplitudes[-final_periods:]))
    if final <= 0 or np.max(np.abs(amplitudes[-final_periods:] / final - 1)) > band / 5:
        return None, final
    outside = np.nonzero(np.abs(amplitudes / final - 1) > band)[0]
    if outside.size == 0:
        return float(starts[0]), final
    return float(starts[outside[-1] + 1]), final


# DECK

def transient(corner, filter_path, reference):
    bits = common.code_bits(CODE)
    pins = "\n".join(f"E{bit} code{bit}_src 0 vddd 0 {level}\nR{bit} code{bit}_src code{bit} 1k"
                     for bit, level in enumerate(bits))
    return common.deck_start("almpi power-up", corner, "almpi") + f"""
* SUPPLIES
VA vdda 0 pwl(0 0 {RAMP:.6g} {{vdd}})
VD vddd 0 pwl(0 0 {RAMP:.6g} {{vddd}})

* CARRIER
* the square runs from the start, at the level of the ramping vddd as the chip's carrier is
VPH phase 0 pulse(0 1 0 1n 1n 124n {PERIOD:.6g})
BCP carrier_p_src 0 v=v(vddd)*v(phase)
BCN carrier_n_src 0 v=v(vddd)*(1-v(phase))
RCP carrier_p_src carrier_p 100
RCN carrier_n_src carrier_n 100

* TRIM PINS
* reset held through the ramp, then one load pulse
{pins}
VRE reset_ends 0 pwl(0 0 {RESET_ENDS:.6g} 0 {RESET_ENDS + 1e-9:.6g} 1)
VLE load_pulse 0 pwl(0 0 {LOAD_STARTS:.6g} 0 {LOAD_STARTS + 1e-9:.6g} 1 {LOAD_ENDS:.6g} 1 {LOAD_ENDS + 1e-9:.6g} 0)
BRST rst_src 0 v=v(vddd)*v(reset_ends)
BLOAD load_src 0 v=v(vddd)*v(load_pulse)
RRST rst_src rst_n 1k
RLOAD load_src trim_load 1k

* DEVICE UNDER TEST
XDUT carrier_p carrier_n code0 code1 code2 code3 trim_load rst_n outp outn vdda vddd 0 almpi

* COIL-DRIVER INPUT
XLP outp 0 cap_cmim w=25.8u l=25.8u
XLN outn 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
save v(outp) v(outn) v({filter_path}.v1p) v({filter_path}.v1n) v({filter_path}.lp) v({filter_path}.ln) v({reference})
* every node starts at zero, so a latched common mode is kept, not solved away
* a 5 ns step is 50 points a carrier period, enough for amplitudes and common modes, and the
* carrier's edges still set their own breakpoints
tran 0.5n {STOP:.6g} 0 5n uic
let out=v(outp)-v(outn)
let node1=(v({filter_path}.v1p)+v({filter_path}.v1n))/2
let nodel=(v({filter_path}.lp)+v({filter_path}.ln))/2
let node2=(v(outp)+v(outn))/2
let level=v({reference})
wrdata wave.txt out node1 nodel node2 level
.endc
.end
"""


def report(folder):
    time, out, node1, nodel, node2, level = measure.read_table(folder / "wave.txt", 5)

    # AMPLITUDE
    starts, amplitudes = period_amplitudes(time, out, common.TARGET_HZ)
    settled, final = settle_time(starts, amplitudes)
    for begin, amplitude in zip(starts[::4], amplitudes[::4]):
        print(f"period at {begin * 1e6:6.2f} us: {1000 * amplitude:8.3f} mV")
    if settled is None:
        print("output amplitude still moving at the end of the record")
        settle = 1000.0
    else:
        settle = max(settled - RAMP, 0.0) * 1e6

    # COMMON MODES OVER THE LAST WHOLE PERIODS
    window = time >= time[-1] - FINAL_PERIODS * PERIOD
    span = time[window][-1] - time[window][0]
    mean = {name: np.trapezoid(values[window], time[window]) / span
            for name, values in (("node1", node1), ("nodel", nodel), ("node2", node2), ("vcm", level))}

    print(f"code = {CODE}")
    print(f"vout_final_mv = {1000 * final:.3f}")
    print(f"settle_us = {settle:.3f}")
    print(f"v1_cm_mv = {1000 * (mean['node1'] - mean['vcm']):.2f}")
    print(f"vl_cm_mv = {1000 * (mean['nodel'] - mean['vcm']):.2f}")
    print(f"v2_cm_mv = {1000 * (mean['node2'] - mean['vcm']):.2f}")
    print(f"vcm_v = {mean['vcm']:.4f}")
    for name, values in (("v1", node1), ("vl", nodel), ("v2", node2)):
        print(f"{name}_cm_pp_mv = {1000 * np.ptp(values[window] - level[window]):.2f}")


def main():
    corner = common.corner_from_environment()

    # the nodes' common-mode reference is the net on the filter's vcm port
    filter_ports, _ = subcircuit((common.ROOT / "cells/filter.spice").read_text(), "filter")
    name, nets = connections((common.ROOT / "cells/almpi.spice").read_text(), "filter", filter_ports)
    if "vcm" not in nets:
        raise SystemExit("the filter has no vcm port")
    common.run(transient(corner, f"xdut.{name}", f"xdut.{nets['vcm']}"), corner.folder, "powerup")
    report(corner.folder)


if __name__ == "__main__":
    main()
