import math
from pathlib import Path

import numpy as np
import pytest

from benches import common, measure
from design import pi
from model import blocks, build, transient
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
