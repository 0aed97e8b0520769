import math
from pathlib import Path

import numpy as np
import pytest

from benches import common, measure
from design import pi
from model import blocks, build, records, transient
from model import ladder as ladders
from model.ladder import INDEX, Group, Ladder

BAND = np.geomspace(1e6, 20e6, 1301)


def gain_db(value):
    return 20 * np.log10(np.abs(value))


# IDEAL PROTOTYPE

def test_ideal_units_reproduce_design_pi():
    ladder = ladders.ideal(BAND)
    assert ladders.nodes(ladder) == pytest.approx(pi.ladder_nodes(BAND), rel=1e-12)
    assert ladders.gain(ladder) == pytest.approx(pi.ladder_gain(BAND), rel=1e-12)


def test_ideal_figures_match_design_pi():
    peak_hz, loss_db, atten12_db = ladders.figures(ladders.ideal(BAND))
    assert peak_hz / 1e6 == pytest.approx(4.00, abs=0.005)
    assert loss_db == pytest.approx(0.0, abs=1e-3)
    third = gain_db(pi.ladder_gain(12e6) / pi.ladder_gain(4e6))
    assert -atten12_db == pytest.approx(third, abs=0.05)
    assert round(float(-atten12_db), 1) == -38.0


def test_peak_rule_matches_measure():
    level = gain_db(ladders.gain(ladders.ideal(np.geomspace(1e6, 20e6, 131))))
    expected = measure.peak(np.geomspace(1e6, 20e6, 131), level)
    found = ladders.peaks(np.geomspace(1e6, 20e6, 131), level)
    assert float(found[0]) == pytest.approx(expected[0], rel=1e-9)
    assert float(found[1]) == pytest.approx(expected[1], abs=1e-9)


def test_peak_not_bracketed_is_refused():
    with pytest.raises(ValueError):
        ladders.peaks(np.array([1e6, 2e6, 3e6]), np.array([0.0, 1.0, 2.0]))


# SINGLE RC POLE

def single_pole(frequency, gm=20e-6, conductance=20e-6, capacitance=1e-12):
    """gm_in into node 1 with G and C there, every other group empty, nodes L and 2 grounded by 1 S."""
    s = 2j * np.pi * frequency
    fixed = np.zeros(frequency.shape + (3, 3), dtype=complex)
    fixed[:, INDEX["1"], INDEX["1"]] = conductance + s * capacitance
    fixed[:, INDEX["L"], INDEX["L"]] = 1.0
    fixed[:, INDEX["2"], INDEX["2"]] = 1.0
    groups = (Group("gm_in", 1, +1, "x", "1", np.full(frequency.shape, gm, dtype=complex)),)
    return Ladder(frequency, groups, fixed)


def test_single_rc_pole():
    frequency = np.geomspace(1e5, 1e8, 301)
    node1 = ladders.nodes(single_pole(frequency))[:, INDEX["1"]]
    corner = 20e-6 / (2 * math.pi * 1e-12)
    assert node1 == pytest.approx(1 / (1 + 1j * frequency / corner), rel=1e-12)
    at_corner = ladders.nodes(single_pole(np.array([corner])))[0, INDEX["1"]]
    assert gain_db(at_corner) == pytest.approx(-10 * math.log10(2), abs=1e-9)
    assert math.degrees(np.angle(at_corner)) == pytest.approx(-45, abs=1e-9)


def test_output_current_noise_through_single_pole():
    frequency = np.geomspace(1e5, 1e8, 31)
    ladder = single_pole(frequency)
    # the output is node 2, grounded by 1 S, so only a unit on node 2 reaches it
    reach = ladders.transimpedance(ladder)
    assert reach[:, INDEX["2"]] == pytest.approx(np.ones(31), rel=1e-12)
    assert reach[:, INDEX["1"]] == pytest.approx(np.zeros(31), abs=1e-15)


# ONE UNIT GM DOUBLED

def test_every_gm_doubled_doubles_the_peak():
    ladder = ladders.ideal(np.geomspace(1e6, 40e6, 2601))
    base = ladders.figures(ladder)
    double = ladders.figures(ladders.scaled(ladder, 2.0))
    assert double[0] == pytest.approx(2 * base[0], rel=1e-4)
    assert double[1] == pytest.approx(base[1], abs=1e-3)


def test_gyrator_input_gm_doubled_is_node_l_capacitance_halved():
    # node L holds only CL and the A units' currents, so twice their gm is half of CL
    frequency = np.geomspace(1e6, 20e6, 401)
    doubled = ladders.scaled(ladders.ideal(frequency), 2.0, names=["A1", "A2"])
    halved = ladders.ideal(frequency, cl=pi.LADDER.cl / 2)
    assert ladders.gain(doubled) == pytest.approx(ladders.gain(halved), rel=1e-12)
    assert ladders.figures(doubled)[0] != pytest.approx(ladders.figures(ladders.ideal(frequency))[0], rel=1e-3)


def test_error_of_one_group_matches_a_scaled_group():
    ladder = ladders.ideal(BAND)
    by_error = ladders.gain(ladder, errors={"B2": 0.05})
    by_scale = ladders.gain(ladders.scaled(ladder, 1.05, names=["B2"]))
    assert by_error == pytest.approx(by_scale, rel=1e-12)


def test_errors_broadcast_over_draws():
    ladder = ladders.ideal(np.geomspace(2e6, 8e6, 201))
    draws = np.array([0.0, 0.1, -0.1])
    peaks_hz, _, _ = ladders.figures(ladder, errors={name: draws for name in pi.UNITS})
    assert peaks_hz.shape == (3,)
    assert peaks_hz[1] == pytest.approx(1.1 * peaks_hz[0], rel=1e-3)
    assert peaks_hz[2] == pytest.approx(0.9 * peaks_hz[0], rel=1e-3)


def test_unknown_group_refused():
    with pytest.raises(ValueError):
        ladders.gain(ladders.ideal(BAND), errors={"gm_x": 0.1})


# FROM BLOCKS

def ideal_unit(frequency, gm=20e-6):
    zero = np.zeros(frequency.shape, dtype=complex)
    return blocks.Unit(frequency, zero, zero, np.full(frequency.shape, -gm, dtype=complex), zero)


def ideal_gyrator(frequency, gm=20e-6):
    """The three-port that the gyrator's groups make with ideal units."""
    matrix = np.zeros(frequency.shape + (3, 3), dtype=complex)
    for group in pi.LADDER.groups:
        if group.name in build.GYRATOR_GROUPS:
            matrix[:, INDEX[group.output], INDEX[group.input]] -= group.units * group.sign * gm
    return frequency, matrix


def ladder_capacitances(frequency):
    s = 2j * np.pi * frequency
    return frequency, {"1": s * pi.LADDER.c1, "L": s * pi.LADDER.cl, "2": s * pi.LADDER.c2}


def test_blocks_of_ideal_units_give_the_prototype():
    ladder = build.from_blocks(ideal_unit(BAND), ideal_gyrator(BAND), ladder_capacitances(BAND))
    assert ladders.gain(ladder) == pytest.approx(pi.ladder_gain(BAND), rel=1e-12)
    for group in ladder.groups:
        assert group.gm == pytest.approx(np.full(BAND.shape, 20e-6), rel=1e-12)


def test_blocks_on_different_grids_refused():
    other = np.geomspace(1e6, 20e6, 101)
    with pytest.raises(ValueError):
        build.from_blocks(ideal_unit(BAND), ideal_gyrator(other), ladder_capacitances(BAND))


def test_output_conductance_of_a_unit_loads_its_node():
    unit = ideal_unit(BAND)
    loaded = blocks.Unit(BAND, unit.y11, unit.y12, unit.y21, np.full(BAND.shape, 5e-6, dtype=complex))
    ladder = build.from_blocks(loaded, ideal_gyrator(BAND), ladder_capacitances(BAND))
    # gm_L has four units on node 2, so 20 uS more there, as if a fifth unit terminated it
    expected = pi.ladder_gain(BAND, g_out={"1": 2 * 5e-6 + 5e-6, "2": 20e-6})
    assert ladders.gain(ladder) == pytest.approx(expected, rel=1e-9)


def test_phase_lead_adds_loss():
    lead = np.exp(0.02j)
    unit = blocks.Unit(BAND, *(np.zeros(BAND.shape, dtype=complex),) * 2, np.full(BAND.shape, -20e-6 * lead), np.zeros(BAND.shape, dtype=complex))
    frequency, matrix = ideal_gyrator(BAND)
    led = build.from_blocks(unit, (frequency, matrix * lead), ladder_capacitances(BAND))
    plain = build.from_blocks(ideal_unit(BAND), ideal_gyrator(BAND), ladder_capacitances(BAND))
    assert ladders.figures(led)[1] > ladders.figures(plain)[1] + 0.5


def test_resampled_ladder_agrees():
    ladder = ladders.ideal(np.geomspace(1e6, 20e6, 2001))
    fine = ladders.resampled(ladder, np.geomspace(3e6, 5e6, 801))
    assert float(ladders.figures(fine)[0]) == pytest.approx(float(ladders.figures(ladder)[0]), rel=1e-4)
    with pytest.raises(ValueError):
        ladders.resampled(ladder, np.geomspace(0.5e6, 5e6, 11))


# NOISE

def test_noise_of_a_lone_resistor_node():
    # one unit's current noise into 20 uS gives i / G at the output
    frequency = np.geomspace(1e5, 1e6, 11)
    fixed = np.zeros(frequency.shape + (3, 3), dtype=complex)
    fixed[:, 0, 0] = fixed[:, 1, 1] = fixed[:, 2, 2] = 20e-6
    groups = (Group("gm_L", 1, -1, "2", "2", np.zeros(frequency.shape, dtype=complex)),)
    density = ladders.output_noise(Ladder(frequency, groups, fixed), np.full(frequency.shape, 2e-12))
    assert density == pytest.approx(np.full(frequency.shape, 2e-12 / 20e-6), rel=1e-12)


def test_integrated_white_noise():
    frequency = np.geomspace(1e4, 4e7, 100)
    assert ladders.integrated(frequency, np.full(frequency.shape, 1e-8), 3.5e6, 4.5e6) == pytest.approx(1e-8 * 1e3, rel=1e-6)


# CAPACITORS AND DECKS

FILTER = """XC1 v1p v1n cap_cmim w=38.5u l=38.5u
XCG1 v1p vss cap_cmim w=35.7u l=35.7u
XW5 cm1 vss cparasitic c=15f
XW3 outp vss cparasitic c=40f
"""


def test_capacitors_on_ladder_nodes_only():
    found = blocks.ladder_capacitors([FILTER])
    assert [(name, node, floating) for name, node, floating, _, _ in found] == [
        ("XC1", "1", True), ("XCG1", "1", False), ("XW3", "2", False)]


def test_capacitor_across_two_nodes_refused():
    with pytest.raises(ValueError):
        blocks.ladder_capacitors(["XC9 v1p lp cap_cmim w=10u l=10u\n"])


def test_no_capacitor_refused():
    with pytest.raises(ValueError):
        blocks.ladder_capacitors(["XW5 cm1 vss cparasitic c=15f\n"])


def test_quiet_unit_swaps_every_rppd():
    netlist = (common.ROOT / "cells" / "degeneration.spice").read_text() + (common.ROOT / "cells" / "gm_unit.spice").read_text()
    geometries = blocks.resistor_geometries(netlist)
    text = blocks.quiet_unit(netlist, {geometry: 1000.0 for geometry in geometries})
    assert "rppd" not in text
    assert text.count("noisy=0") == sum(len(blocks.RPPD.findall(blocks.subcircuit(netlist, name))) for name in ("degeneration", "gm_unit"))
    assert ".subckt gm_unit_quiet" in text and "degeneration_quiet" in text


def test_noise_deck_has_no_klu():
    corner = common.Corner("typ", 1.2, 1.2, 27, Path("h.spice"), Path("n.spice"), Path("."), "")
    assert "klu" not in blocks.noise_deck(corner, 7, "")
    assert "klu" in blocks.unit_deck(corner, 7)
    for deck in (blocks.noise_deck(corner, 7, ""), blocks.unit_deck(corner, 7), blocks.gyrator_deck(corner, 7)):
        assert "set num_threads=1" in deck


def test_noise_of_unread_files_fails(tmp_path):
    (tmp_path / "unit_noise.txt").write_text("1e4 garbled\n")
    with pytest.raises(ValueError):
        blocks.read_noise(tmp_path)


# LARGE SIGNAL

def test_time_model_is_linear_at_small_drive():
    frequency = np.geomspace(1e6, 20e6, 1301)
    ladder = ladders.ideal(frequency)
    volts = np.linspace(-0.3, 0.3, 61)
    linear = blocks.Transfer(volts, 20e-6 * volts)
    result = transient.run(ladder, linear, amplitudes=np.array([0.01]), duty=0.5, ratio=1.0)
    expected = abs(pi.ladder_gain(4e6)) * 0.01 * 4 / math.pi
    assert result.fundamental[0] == pytest.approx(expected, rel=0.01)
    # a square's harmonics through the ladder, nothing the units add
    third = abs(pi.ladder_gain(12e6)) * 0.01 * 4 / (3 * math.pi)
    assert result.harmonics[0, 2] == pytest.approx(third, rel=0.05)


def test_time_model_compresses_with_a_saturating_unit():
    frequency = np.geomspace(1e6, 20e6, 1301)
    ladder = ladders.ideal(frequency)
    volts = np.linspace(-0.3, 0.3, 61)
    soft = blocks.Transfer(volts, 20e-6 * 0.1 * np.tanh(volts / 0.1))
    small, large = transient.run(ladder, soft, amplitudes=np.array([0.01, 0.3]), duty=0.5, ratio=1.0).thd_dbc
    assert large > small + 6


# MEASURED FRONT END

CASES = Path(__file__).parent / "cases"


def two_pole(frequency, load=True):
    """Two RC sections with a shunt at x: ratio open at x, admittance into x, gm_in's load, and x per
    volt of drive with the load on, every one solved on its own."""
    series, middle, shunt, first, second, gates = 100e3, 100e3, 40e3, 150e-15, 150e-15, 85e-15
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    matrix = np.zeros(s.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = 1 / series + 1 / middle + s * first
    matrix[..., 0, 1] = matrix[..., 1, 0] = -1 / middle
    matrix[..., 1, 1] = 1 / middle + 1 / shunt + s * second
    ratio = np.linalg.solve(matrix, np.stack([1 / series + 0 * s, 0 * s], axis=-1)[..., None])[..., 1, 0]
    admittance = 1 / np.linalg.inv(matrix)[..., 1, 1]
    gate = s * gates
    matrix[..., 1, 1] += gate
    loaded = np.linalg.solve(matrix, np.stack([1 / series + 0 * s, 0 * s], axis=-1)[..., None])[..., 1, 0]
    state = {"series": series, "middle": middle, "shunt": shunt, "first": first, "second": second + gates}
    return ratio, admittance, gate, loaded, state


def front_end(top=1e9):
    frequency = np.geomspace(1e4, top, 1 + round(100 * np.log10(top / 1e4)))
    ratio, admittance, load, _, _ = two_pole(frequency)
    return build.FrontEnd(frequency, ratio, admittance, load)


def trapezoid_through_two_pole(amplitude, duty, periods=6, points=8000):
    """x in time from the RC network itself, driven by the square with 1 ns edges, the last period."""
    from scipy import signal

    _, _, _, _, state = two_pole([1e6])
    g1, g2, g3 = 1 / state["series"], 1 / state["middle"], 1 / state["shunt"]
    a = np.array([[-(g1 + g2) / state["first"], g2 / state["first"]], [g2 / state["second"], -(g2 + g3) / state["second"]]])
    b = np.array([[g1 / state["first"]], [0.0]])
    period = 1 / transient.CARRIER_HZ
    edge = transient.EDGE
    times = np.arange(periods * points + 1) * period / points
    phase = np.mod(times + edge / 2, period)
    high = duty * period
    drive = np.select([phase < edge, phase < high, phase < high + edge],
                      [-1 + 2 * phase / edge, 1.0 + 0 * phase, 1 - 2 * (phase - high) / edge], -1.0) * amplitude
    _, _, states = signal.lsim((a, b, np.eye(2), np.zeros((2, 1))), drive, times)
    return times[-points - 1:] - (periods - 1) * period, states[-points - 1:, 1]


def test_front_end_is_the_thevenin_of_the_network():
    frequency = np.geomspace(1e5, 1e9, 41)
    _, _, _, loaded, _ = two_pole(frequency)
    assert front_end().x_per_drive(frequency) == pytest.approx(loaded, rel=1e-5)
    # two poles, so a decade costs 40 dB at the top of the band
    assert abs(loaded[-1] / loaded[-11]) == pytest.approx(0.01, rel=0.2)


def test_two_pole_front_end_gives_the_analytic_drive():
    front = front_end()
    harmonics = transient.CARRIER_HZ * np.arange(1, transient.CARRIER_TERMS + 1)
    at_dc, response = transient.front_response(front)
    assert response == pytest.approx(two_pole(harmonics)[3], rel=2e-4)
    assert at_dc == pytest.approx(0.4 / 2.4, rel=1e-6)

    times, expected = trapezoid_through_two_pole(1.2, 0.47)
    value, slope = transient.square(1.2, 0.47, times, (at_dc, response))
    assert value == pytest.approx(expected, abs=2e-4)
    assert np.max(np.abs(value)) > 0.05
    assert np.gradient(value, times)[1:-1] == pytest.approx(slope[1:-1], abs=2e-3 * np.max(np.abs(slope)))


def test_front_end_above_its_band_changes_only_the_edges():
    times, expected = trapezoid_through_two_pole(1.2, 0.5)
    value, _ = transient.square(1.2, 0.5, times, transient.front_response(front_end(top=1e8)))
    assert value == pytest.approx(expected, abs=5e-4)
    top = front_end(top=1e8).x_per_drive([4e8])[0]
    assert abs(top) == pytest.approx(abs(two_pole([4e8])[3][0]), rel=0.3)


def test_front_end_interpolation_refuses_bad_grids():
    with pytest.raises(ValueError):
        build.interpolated(np.array([2e6, 1e6]), np.array([1.0, 0.5]), [1.5e6])
    with pytest.raises(ValueError):
        build.interpolated(np.array([1e6, 2e6]), np.array([1.0, 0.0]), [1.5e6])
    with pytest.raises(ValueError):
        build.interpolated(np.array([1e6, 2e6]), np.array([1.0, np.nan]), [1.5e6])


def test_front_sweep_is_its_own():
    corner = common.Corner("typ", 1.2, 1.2, 27, Path("h.spice"), Path("n.spice"), Path("."), "")
    deck = blocks.unit_deck(corner, 7)
    assert "ac dec 100 1e+06 2e+07" in deck and "ac dec 100 10000 1e+09" in deck
    assert deck.index("wrdata unit_ac.txt") < deck.index("ac dec 100 10000") < deck.index("wrdata front_ac.txt")


# PHASORS AND SHARES

def test_phasors_keep_the_phase():
    steps, periods = transient.STEPS, 12
    t = np.arange(periods * steps + 1) / (steps * transient.CARRIER_HZ)
    omega = 2 * math.pi * transient.CARRIER_HZ
    record = 0.3 * np.cos(omega * t + 0.4) + 0.1 * np.cos(3 * omega * t - 1.2)
    found = transient.phasors(record, 5)[0]
    assert found[0] == pytest.approx(0.3 * np.exp(0.4j), abs=1e-12)
    assert found[2] == pytest.approx(0.1 * np.exp(-1.2j), abs=1e-12)
    assert abs(found[1]) < 1e-12


def test_phasors_refuse_short_or_broken_records():
    with pytest.raises(ValueError):
        transient.phasors(np.zeros(4 * transient.STEPS + 1), 3)
    broken = np.zeros(10 * transient.STEPS + 1)
    broken[5] = np.nan
    with pytest.raises(ValueError):
        transient.phasors(broken, 3)


def test_third_share_ignores_a_time_shift():
    for shift in (0.0, 0.7, -2.0):
        harmonics = np.array([0.2 * np.exp(1j * shift), 0, 0.01 * np.exp(1j * (3 * shift + 0.5))])
        assert transient.third_share(harmonics) == pytest.approx(0.05 * np.exp(0.5j), rel=1e-12)


def test_attribution_figures():
    found = transient.Attribution(drive=1 / 3, full=0.015, linear=0.01, groups={"B2": 0.004, "A1": -0.001}, fundamental=0.15)
    assert found.rejection_db(found.linear) == pytest.approx(20 * math.log10(100 / 3), abs=1e-9)
    assert found.rejection_db(found.units) == pytest.approx(20 * math.log10(200 / 3), abs=1e-9)
    assert found.phase_deg(found.units) == pytest.approx(0.0, abs=1e-9)
    assert abs(found.phase_deg(found.groups["A1"])) == pytest.approx(180.0, abs=1e-9)
    assert found.phase_deg(0.001j) == pytest.approx(90.0, abs=1e-9)


def test_largest_share_in_both_orders():
    assert records.largest_share({"B2": 0.004, "A1": -0.001}) == "B2"
    assert records.largest_share({"A1": -0.001, "B2": 0.004}) == "B2"
    assert records.largest_share({"gm_L": 0.001j, "B2": -0.004}) == "B2"
    with pytest.raises(ValueError):
        records.largest_share({})


# GROUPS MADE LINEAR

def cubic(a, gm=20e-6):
    volts = np.linspace(-0.3, 0.3, 61)
    return blocks.Transfer(volts, gm * (volts - a * volts**3))


def test_every_group_linear_is_the_linear_unit():
    ladder = ladders.ideal(np.geomspace(1e6, 20e6, 1301))
    volts = np.linspace(-0.3, 0.3, 61)
    soft = blocks.Transfer(volts, 20e-6 * 0.1 * np.tanh(volts / 0.1))
    names = [group.name for group in ladder.groups]
    made = transient.run(ladder, soft, [0.1], ratio=1.0, linear=names)
    plain = transient.run(ladder, cubic(0.0), [0.1], ratio=1.0)
    assert made.phasors == pytest.approx(plain.phasors, rel=1e-9, abs=1e-12)
    full = transient.run(ladder, soft, [0.1], ratio=1.0)
    assert abs(full.phasors[0, 2] - plain.phasors[0, 2]) > 0.3 * plain.harmonics[0, 2]


def test_unknown_group_made_linear_is_refused():
    ladder = ladders.ideal(np.geomspace(1e6, 20e6, 131))
    with pytest.raises(ValueError):
        transient.run(ladder, cubic(1.0), [0.1], ratio=1.0, linear=["gm_x"])


def first_order_share(name, a, amplitude, front):
    """A group's cubic term on the linear node voltages, its current's first and third harmonics through
    the ideal ladder to the output, as a change of the output's third-harmonic share."""
    f0, terms = transient.CARRIER_HZ, transient.CARRIER_TERMS
    k = np.arange(1, terms + 1)
    group = pi.GROUPS[name]
    x = transient.square_harmonics(amplitude, 0.5, f0, terms)[1] * transient.front_response(front)[1]
    nodes = ladders.nodes(ladders.ideal(f0 * k)) * x[:, None]
    source = x if group.input == "x" else nodes[:, INDEX[group.input]]
    points = 4096
    t = np.arange(points) / (points * f0)
    wave = (np.exp(2j * np.pi * f0 * np.outer(t, k)) @ source).real
    injected = 2 * np.fft.rfft(-a * wave**3)[[1, 3]] / points * group.units * group.sign * pi.LADDER.gm_unit
    reach = ladders.transimpedance(ladders.ideal(f0 * np.array([1, 3])))[:, INDEX[group.output]]
    linear = nodes[[0, 2], INDEX["2"]]
    nonlinear = linear + reach * injected
    return transient.third_share(np.array([nonlinear[0], 0, nonlinear[1]])) - transient.third_share(np.array([linear[0], 0, linear[1]]))


def test_group_shares_match_first_order():
    # a square at x would pass an odd law unchanged, so gm_in is seen only through a real front end
    ladder = ladders.ideal(np.geomspace(1e6, 20e6, 1301))
    front = front_end()
    found = transient.attribute(ladder, cubic(0.05), 0.6, front=front)
    for group in pi.LADDER.groups:
        assert found.groups[group.name] == pytest.approx(first_order_share(group.name, 0.05, 0.6, front), rel=0.08)
    assert abs(found.groups["B2"]) > 0.01 * abs(found.linear)
    linear = transient.run(ladder, cubic(0.0), [0.6], front=front)
    assert found.linear == pytest.approx(complex(transient.third_share(linear.phasors[0])), rel=1e-9)


# RECORD INPUTS

def test_square_figures_are_read():
    found = records.bench_figures((CASES / "square_figures.log").read_text(), records.SQUARE_FIGURES)
    assert (found["code"], found["vout_mv"], found["h3_rej_db"]) == (0.0, 156.9182, 32.641)


@pytest.mark.parametrize("case", ["square_figures_no_rejection.log", "square_figures_garbled.log", "square_figures_cut_short.log",
                                  "square_figures_twice.log", "empty.txt"])
def test_square_figures_missing_or_garbled_fail(case):
    with pytest.raises(ValueError):
        records.bench_figures((CASES / case).read_text(), records.SQUARE_FIGURES)


def test_crossing_runs_as_its_corner_at_1v32():
    assert records.corner_arguments("slow_cold_1v32") == ["--corner", "slow_cold", "--at", "vdd=1.32", "--at", "vddd=1.32"]
    assert records.corner_arguments("fast") == ["--corner", "fast"]
