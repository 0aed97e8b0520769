import numpy as np

from benches import common, measure

PERIOD = 1 / common.TARGET_HZ
SETTLE = 3e-6
PERIODS = 4
HARMONICS = 11
LOAD_FALLS = 0.6e-6


def transient(corner, code):
    bits = common.code_bits(code)
    pins = "\n".join(f"V{bit} code{bit}_pin 0 {{vddd*{level}}}\nR{bit} code{bit}_pin code{bit} 1k" for bit, level in enumerate(bits))
    stop = SETTLE + PERIODS * PERIOD
    return common.deck_start("almpi with the square carrier", corner, "almpi") + f"""
* SUPPLIES
VA vdda 0 {{vdd}}
VD vddd 0 {{vddd}}

* CARRIER
* antiphase square with 1 ns edges through the pin's source resistance
VCP carrier_p_src 0 pulse(0 {{vddd}} 0 1n 1n 124n {PERIOD:.6g})
VCN carrier_n_src 0 pulse({{vddd}} 0 0 1n 1n 124n {PERIOD:.6g})
RCP carrier_p_src carrier_p 100
RCN carrier_n_src carrier_n 100

* TRIM PINS
* rst_n stays high, so the operating point is solved with the latch open on the pin code and the bias
* starts at the held code. A code loaded later takes microseconds to charge the unit gates on vbp and vbn.
* the latch closes at {LOAD_FALLS * 1e6:g} us
{pins}
VRST rst_src 0 {{vddd}}
VLOAD load_src 0 pwl(0 {{vddd}} {LOAD_FALLS:.6g} {{vddd}} {LOAD_FALLS + 1e-9:.6g} 0)
RRST rst_src rst_n 1k
RLOAD load_src trim_load 1k

* DEVICE UNDER TEST
XDUT carrier_p carrier_n code0 code1 code2 code3 trim_load rst_n outp outn vdda vddd 0 almpi

* COIL-DRIVER INPUT
XLP outp 0 cap_cmim w=25.8u l=25.8u
XLN outn 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
save v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(carrier_p) v(carrier_n) v(xdut.vcm) i(va)
save v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3)
tran 0.5n {stop:.6g} 0 1n
let out=v(outp)-v(outn)
let x=v(xdut.xp)-v(xdut.xn)
let pins=v(carrier_p)-v(carrier_n)
let supply=-i(va)
let level=v(xdut.vcm)
wrdata wave.txt out x pins supply level
wrdata latch.txt v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3)
.endc
.end
"""


def main():
    corner = common.corner_from_environment()
    code, _ = common.search_code(corner)
    common.run(transient(corner, code), corner.folder, "square")
    time, out, x, pins, supply, level = measure.read_table(corner.folder / "wave.txt", 5)
    latch_time, *bits = measure.read_table(corner.folder / "latch.txt", 4)
    if not np.array_equal(latch_time, time):
        raise SystemExit("latch.txt and wave.txt have different time points")

    # HELD CODE
    window = time >= time[-1] - PERIODS * PERIOD
    held = measure.latch_code([bit[window] for bit in bits], corner.vddd)
    if held != code:
        raise SystemExit(f"the latch holds code {held} over the window, not the searched code {code}")

    # SPECTRA
    out_h = measure.harmonics(time, out, common.TARGET_HZ, PERIODS, HARMONICS)
    x_h = measure.harmonics(time, x, common.TARGET_HZ, PERIODS, HARMONICS)
    pins_h = measure.harmonics(time, pins, common.TARGET_HZ, PERIODS, HARMONICS)

    # SUPPLY AND VCM OVER THE SAME WHOLE PERIODS
    span = time[window][-1] - time[window][0]
    current = np.trapezoid(supply[window], time[window]) / span
    vcm = np.trapezoid(level[window], time[window]) / span

    print(f"code = {code}")
    print(f"vout_mv = {1000 * out_h[0]:.4f}")
    print(f"thd_dbc = {measure.thd_dbc(out_h):.4f}")
    print(f"h3_rej_db = {measure.h3_rejection_db(pins_h, out_h):.4f}")
    print(f"h3_rej_x_db = {measure.h3_rejection_db(x_h, out_h):.4f}")
    print(f"power_mw = {1000 * current * corner.vdd:.5f}")
    print(f"vcm_shift_mv = {1000 * (vcm - common.bias_vcm(corner, code)):.3f}")
    print(f"settle_pct = {measure.envelope_change_pct(time, out, common.TARGET_HZ, PERIODS):.3f}")


if __name__ == "__main__":
    main()
