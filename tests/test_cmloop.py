import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from benches.cmloop import double_injection, margin, open_joins, port_list
from benches.measure import read_table

ROOT = Path(__file__).resolve().parent.parent
FREQ = np.logspace(0, 9.3, 373)


def injection_runs(y11, y12, y21, y22):
    """Gate voltage and source current of the two injection runs of a two-port cut at its join."""
    gate_voltage, source_current = [], []
    for voltage, current in ((1, 0), (0, 1)):
        # unknowns: v(fb), v(gate), current through the series source from fb to gate
        system = np.array([[1, -1, 0], [y11, y12, 1], [y21, y22, -1]], dtype=complex)
        fb, gate, through = np.linalg.solve(system, np.array([voltage, 0, current], dtype=complex))
        gate_voltage.append(gate)
        source_current.append(through)
    return gate_voltage[0], source_current[1]


def poles(gain, *corners):
    s = 1j * FREQ
    value = np.full(FREQ.shape, gain, dtype=complex)
    for corner in corners:
        value /= 1 + s / corner
    return value


# DOUBLE INJECTION

@pytest.mark.parametrize("load", [1e-9, 1e-5, 1e-3])
def test_one_way_loop_is_exact_whatever_the_load(load):
    y11, y12 = 1e-4 + 2e-12j, 1e-3
    gate_voltage, source_current = injection_runs(y11, y12, 0, load)
    gain = double_injection([gate_voltage], [source_current])[0]
    assert gain == pytest.approx(y12 / (y11 + load), rel=1e-9)


def test_positive_feedback_reads_negative():
    gate_voltage, source_current = injection_runs(1e-4, -1e-3, 0, 1e-5)
    assert double_injection([gate_voltage], [source_current])[0].real < 0


def test_two_way_loop_zero_is_the_closed_loop():
    y11, y12, y21, y22 = 1e-4, 2e-3, 3e-5, 1e-5
    gate_voltage, source_current = injection_runs(y11, y12, y21, y22)
    gain = double_injection([gate_voltage], [source_current])[0]
    assert 1 + gain == pytest.approx((y11 + y12 + y21 + y22) / (y11 + 2 * y21 + y22), rel=1e-9)


def test_bad_runs_fail():
    with pytest.raises(ValueError):
        double_injection([1, 2], [1])
    with pytest.raises(ValueError):
        double_injection([np.nan], [0.5])
    with pytest.raises(ValueError):
        double_injection([], [])


def test_ngspice_loop_gain_sign_and_size(tmp_path):
    # gate voltage drives 1 mS out of the cmfb side, 10 kohm there and 100 kohm on the gate: T(0) = 1m / 110u
    deck = """* loop
G1 fb 0 gate 0 1m
R1 fb 0 10k
C1 fb 0 1p
RG gate 0 100k
CG gate 0 2p
VJ fb gate dc 0 ac 1
IJ 0 gate dc 0 ac 0
.control
ac dec 10 1k 1g
let v1=v(gate)
alter vj acmag=0
alter ij acmag=1
ac dec 10 1k 1g
let i2=i(vj)
wrdata loop.txt ac1.v1 i2
.endc
.end
"""
    (tmp_path / "loop.cir").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "loop.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    freq, gate_voltage, source_current = read_table(tmp_path / "loop.txt", 2, complex_values=True)
    gain = double_injection(gate_voltage, source_current)
    expected = 1e-3 / (1.1e-4 + 2j * math.pi * freq * 3e-12)
    assert np.allclose(gain, expected, rtol=1e-3)


# MARGIN

def two_pole_margin(gain, first, second):
    unity = brentq(lambda f: gain / math.hypot(1, f / first) / math.hypot(1, f / second) - 1, first, 1e12)
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second)), unity


def test_two_pole_loop():
    loop = poles(300, 1e3, 5e6)
    expected, unity = two_pole_margin(300, 1e3, 5e6)
    found, crossing, low = margin(FREQ, loop)
    assert found == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(unity, rel=0.01)
    assert low == pytest.approx(20 * math.log10(300), abs=0.01)


def test_three_poles_beyond_180_read_negative():
    found, _, _ = margin(FREQ, poles(1000, 1e3, 1e5, 1e5))
    assert found < -10


def test_positive_feedback_with_lag_reads_minus_180():
    found, crossing, _ = margin(FREQ, poles(-300, 1e3, 5e6))
    assert found == -180 and crossing is None


def test_no_gain_reads_minus_180():
    found, crossing, low = margin(FREQ, poles(0.5, 1e3))
    assert found == -180 and crossing is None and low < 0


def test_right_half_plane_pole_counts_from_minus_180():
    s = 1j * FREQ
    loop = -300 / (1 - s / 1e3) / (1 + s / 5e6)
    unity = brentq(lambda f: 300 / math.hypot(1, f / 1e3) / math.hypot(1, f / 5e6) - 1, 1e3, 1e12)
    expected = math.degrees(math.atan(unity / 1e3) - math.atan(unity / 5e6))
    found, crossing, _ = margin(FREQ, loop)
    assert found == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(unity, rel=0.01)


def test_lead_past_180_reads_as_its_distance_from_minus_one():
    # phase leads from -179 deg to +170 deg at the crossing
    level = 60 - 20 * np.log10(FREQ)
    phase = np.radians(-179 + 349 * np.log10(FREQ) / 3)
    found, crossing, _ = margin(FREQ, 10 ** (level / 20) * np.exp(1j * phase))
    assert crossing == pytest.approx(1e3, rel=0.01)
    assert found == pytest.approx(10, abs=0.5)


def test_lag_past_minus_180_from_a_right_half_plane_start_reads_negative():
    level = 60 - 20 * np.log10(FREQ)
    phase = np.radians(-179 - 11 * np.log10(FREQ) / 3)
    found, _, _ = margin(FREQ, 10 ** (level / 20) * np.exp(1j * phase))
    assert found == pytest.approx(-10, abs=0.5)


def test_sweep_short_of_crossover_fails():
    with pytest.raises(ValueError):
        margin(FREQ[:100], poles(300, 1e3, 5e6)[:100])


def test_garbled_sweep_fails():
    loop = poles(300, 1e3, 5e6)
    loop[10] = np.nan
    with pytest.raises(ValueError):
        margin(FREQ, loop)
    with pytest.raises(ValueError):
        margin(FREQ[::-1], poles(300, 1e3, 5e6))


# NETLIST

def test_real_filter_opens_every_join():
    ports = port_list((ROOT / "cells/gyrator.spice").read_text(), "gyrator")
    text, gates = open_joins((ROOT / "cells/filter.spice").read_text(), ports)
    assert gates == {"1": "cm1", "l": "cml", "2": "cm2"}
    instance = next(line.split() for line in text.splitlines() if line.split() and line.split()[-1] == "gyrator")
    nets = dict(zip(ports, instance[1:-1]))
    assert (nets["cm1"], nets["cm1_fb"]) == ("cm1", "cm1_open")
    assert (nets["cml"], nets["cml_fb"]) == ("cml", "cml_open")
    assert (nets["cm2"], nets["cm2_fb"]) == ("cm2", "cm2_open")
    assert "VJ2 cm2_open cm2 dc 0 ac 0" in text and "IJ2 0 cm2 dc 0 ac 0" in text
    assert text.index("VJ1 ") < text.index(".ends")


FILTER = """.subckt filter a b vdd vss
XG a b g1 gl g2 g1 gl g2 vdd vss gyrator
.ends filter
"""
PORTS = ["a", "b", "cm1", "cml", "cm2", "cm1_fb", "cml_fb", "cm2_fb", "vdd", "vss"]


def test_small_filter_opens():
    text, gates = open_joins(FILTER, PORTS)
    assert gates == {"1": "g1", "l": "gl", "2": "g2"}
    assert "XG a b g1 gl g2 g1_open gl_open g2_open vdd vss gyrator" in text


def test_missing_join_fails():
    with pytest.raises(ValueError, match="not joined"):
        open_joins(FILTER.replace("g2 g1 gl g2", "g2 g1 gl other"), PORTS)


def test_missing_or_doubled_gyrator_fails():
    with pytest.raises(ValueError):
        open_joins(FILTER.replace("gyrator", "other"), PORTS)
    with pytest.raises(ValueError):
        open_joins(FILTER.replace("XG", "XG a b g1 gl g2 g1 gl g2 vdd vss gyrator\nXH"), PORTS)
    with pytest.raises(ValueError):
        open_joins(FILTER, PORTS[:-1])


def test_port_lists_that_disagree_fail():
    with pytest.raises(ValueError):
        port_list(".subckt gyrator a b\n.ends\n.subckt gyrator a c\n.ends\n", "gyrator")
    with pytest.raises(ValueError):
        port_list(".subckt other a b\n.ends\n", "gyrator")
    assert port_list(".SUBCKT gyrator a b\n.ends\n", "gyrator") == ["a", "b"]
