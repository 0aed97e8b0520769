import math

import numpy as np
import pytest
from scipy.optimize import minimize_scalar

from design.pi import (
    integrated_ladder,
    ladder_gain,
    ladder_nodes,
    pi_network,
    transducer_gain_db,
)


def gain_db(value):
    return 20 * np.log10(np.abs(value))


# PASSIVE NETWORK, 12.5 OHM TO 50 OHM AT 50 MHZ

@pytest.fixture
def network():
    return pi_network(rlow=12.5, rhigh=50.0, q=5.0, frequency=50e6)


def test_component_values(network):
    assert round(network.rv, 3) == 1.923
    assert round(network.c1 * 1e12) == 318
    assert round(network.inductance * 1e9, 1) == 45.0
    assert round(network.c2 * 1e12) == 597


def test_shunt_capacitors_not_swapped(network):
    assert network.c1 < network.c2
    assert network.c1 * 2 * math.pi * 50e6 * network.rhigh == pytest.approx(5.0)


def test_transducer_response(network):
    at_design, octave, third = transducer_gain_db(network, [50e6, 100e6, 150e6])
    assert at_design == pytest.approx(0.0, abs=1e-9)
    assert round(octave, 1) == -26.0
    assert round(third, 1) == -38.0


def test_transducer_response_never_exceeds_available_power(network):
    sweep = transducer_gain_db(network, np.geomspace(1e6, 1e9, 2001))
    assert sweep.max() <= 1e-9


def test_q_too_low_rejected():
    with pytest.raises(ValueError):
        pi_network(rlow=12.5, rhigh=50.0, q=1.5, frequency=50e6)
    with pytest.raises(ValueError):
        pi_network(rlow=50.0, rhigh=12.5, q=5.0, frequency=50e6)


# INTEGRATED LADDER

EXPECTED_GROUPS = [
    ("gm_in", 2, +1, "x", "1"),
    ("gm_s", 1, -1, "1", "1"),
    ("A1", 4, +1, "1", "L"),
    ("A2", 2, -1, "2", "L"),
    ("B1", 5, -1, "L", "1"),
    ("B2", 10, +1, "L", "2"),
    ("gm_L", 4, -1, "2", "2"),
]


def test_unit_table():
    ladder = integrated_ladder()
    assert [tuple(group) for group in ladder.groups] == EXPECTED_GROUPS
    assert ladder.gm_unit == pytest.approx(20e-6)


def test_scaled_network():
    network = integrated_ladder().network
    assert network.rhigh == pytest.approx(50e3)
    assert network.rlow == pytest.approx(12.5e3)
    assert network.frequency == pytest.approx(4e6)


def test_capacitances():
    ladder = integrated_ladder()
    assert round(ladder.c1 * 1e12, 2) == 3.98
    assert round(ladder.cl * 1e12, 2) == 4.50

    # Scaling the rounded 597 pF and 45.0 nH gives 7.46 pF and 562.5 uH.
    # The unrounded network gives 7.465 pF and 562.0 uH.
    assert round(ladder.c2 * 1e12, 3) == 7.465
    assert round(ladder.network.inductance * 1e6, 1) == 562.0
    assert ladder.cl == pytest.approx(ladder.network.inductance * (10 * 20e-6) * (2 * 20e-6))


def test_gyrator_units_set_cl_only():
    ladder = integrated_ladder(gyrator_units=1)
    units = {group.name: group.units for group in ladder.groups}
    assert (units["A1"], units["A2"]) == (2, 1)
    assert round(ladder.cl * 1e12, 2) == 2.25


def test_peak_at_design_frequency():
    result = minimize_scalar(lambda mhz: -abs(ladder_gain(mhz * 1e6)),
                             bounds=(3.0, 5.0), method="bounded",
                             options={"xatol": 1e-7})
    assert round(result.x, 2) == 4.00
    assert round(float(gain_db(-result.fun)), 2) == 0.00


def test_stopband_relative_to_peak():
    peak = abs(ladder_gain(4e6))
    octave, third = gain_db(ladder_gain([8e6, 12e6]) / peak)
    assert round(octave, 1) == -26.0
    assert round(third, 1) == -38.0


def test_ladder_matches_passive_network():
    ladder = integrated_ladder()
    f = np.geomspace(0.1e6, 100e6, 301)
    assert gain_db(ladder_gain(f)) == pytest.approx(transducer_gain_db(ladder.network, f), abs=1e-9)


def test_internal_nodes_swing_like_output():
    magnitude = np.abs(ladder_nodes(4e6))
    assert magnitude[0] == pytest.approx(1.0, abs=1e-9)
    assert magnitude[1] == pytest.approx(math.sqrt(6.5) / 2.5, abs=1e-9)
    assert magnitude[2] == pytest.approx(1.0, abs=1e-9)


def test_gm_scale_moves_frequency():
    f = np.array([2e6, 4e6, 9e6])
    assert ladder_gain(1.1 * f, gm_u=1.1 * 20e-6) == pytest.approx(ladder_gain(f), rel=1e-12)
    assert ladder_gain(1.1 * f, complex_gm=1.1) == pytest.approx(ladder_gain(f), rel=1e-12)


def test_complex_gm_forms_agree():
    f = np.array([3e6, 4e6, 5e6])
    lag = np.exp(-0.05j)
    by_number = ladder_gain(f, complex_gm=lag)
    by_function = ladder_gain(f, complex_gm=lambda frequency: np.full(np.shape(frequency), lag))
    assert by_function == pytest.approx(by_number, rel=1e-12)
    assert not np.allclose(by_number, ladder_gain(f))


def test_output_conductance_adds_to_node():
    f = np.geomspace(1e6, 20e6, 50)
    loaded = ladder_gain(f, g_out={"2": 20e-6})
    assert loaded == pytest.approx(ladder_gain(f, units={"gm_L": 5}), rel=1e-12)


def test_unknown_group_or_node_rejected():
    with pytest.raises(ValueError):
        ladder_gain(4e6, units={"gm_x": 3})
    with pytest.raises(ValueError):
        ladder_gain(4e6, g_out={"3": 1e-6})
