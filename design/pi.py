import math
from typing import NamedTuple

import numpy as np


class PiNetwork(NamedTuple):
    rlow: float
    rhigh: float
    q: float
    frequency: float
    rv: float
    q2: float
    c1: float  # shunt at the Rhigh side
    c2: float  # shunt at the Rlow side
    inductance: float


class UnitGroup(NamedTuple):
    name: str
    units: int
    sign: int
    input: str
    output: str


class Ladder(NamedTuple):
    groups: tuple[UnitGroup, ...]
    c1: float
    cl: float
    c2: float
    gm_unit: float
    network: PiNetwork


NODES = ("1", "L", "2")

IMPEDANCE_SCALE = 1e3
FREQUENCY_SCALE = 1 / 12.5


# PASSIVE NETWORK

def pi_network(rlow, rhigh, q, frequency):
    if not (0 < rlow < rhigh and q > 0 and frequency > 0):
        raise ValueError("need 0 < Rlow < Rhigh, Q > 0 and a positive frequency")
    rv = rhigh / (q**2 + 1)
    if rv >= rlow:
        raise ValueError(f"Q = {q} is too low for a {rhigh / rlow:.3g}:1 ratio")
    q2 = math.sqrt(rlow / rv - 1)
    omega = 2 * math.pi * frequency
    return PiNetwork(
        rlow=rlow,
        rhigh=rhigh,
        q=q,
        frequency=frequency,
        rv=rv,
        q2=q2,
        c1=q / (omega * rhigh),
        c2=q2 / (omega * rlow),
        inductance=(q + q2) * rv / omega,
    )


def transducer_gain_db(network, f):
    """Power into Rlow over the power available from a source of Rhigh."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    rs, rl = network.rhigh, network.rlow

    # ABCD of shunt C1, series L, shunt C2
    y1, z, y2 = s * network.c1, s * network.inductance, s * network.c2
    a = 1 + z * y2
    b = z
    c = y1 + y2 + y1 * z * y2
    d = 1 + y1 * z

    source_over_load = a + b / rl + rs * c + rs * d / rl
    return 10 * np.log10(4 * rs / rl / np.abs(source_over_load) ** 2)


# GM-C LADDER

def _whole(value, name):
    count = round(value)
    if count < 1 or abs(value - count) > 1e-9 * max(1.0, abs(value)):
        raise ValueError(f"{name} needs {value:.4g} units, not a whole number")
    return count


def integrated_ladder(rlow=12.5, rhigh=50.0, q=5.0, frequency=50e6,
                      impedance_scale=IMPEDANCE_SCALE, frequency_scale=FREQUENCY_SCALE,
                      gyrator_units=2):
    network = pi_network(rlow * impedance_scale, rhigh * impedance_scale, q,
                         frequency * frequency_scale)
    gm_unit = 1 / network.rhigh
    rs, rl = network.rhigh, network.rlow

    # Node 1 carries V1 * sqrt(Rlow / Rhigh), which at the design frequency
    # equals the output swing because the input side is matched.
    node1_scale = math.sqrt(rl / rs)

    # Node L carries the inductor current. B2 is rounded to whole units, which
    # only moves the node L swing a little away from the output swing.
    current_per_volt = math.sqrt(1 + network.q2**2) / rl
    b2 = round(current_per_volt / gm_unit)

    units = {
        "gm_in": _whole(2 / (rs * gm_unit), "gm_in"),
        "gm_s": _whole(1 / (rs * gm_unit), "gm_s"),
        "A1": _whole(gyrator_units / node1_scale, "A1"),
        "A2": _whole(gyrator_units, "A2"),
        "B1": _whole(b2 * node1_scale, "B1"),
        "B2": _whole(b2, "B2"),
        "gm_L": _whole(1 / (rl * gm_unit), "gm_L"),
    }
    wiring = {
        "gm_in": (+1, "x", "1"),
        "gm_s": (-1, "1", "1"),
        "A1": (+1, "1", "L"),
        "A2": (-1, "2", "L"),
        "B1": (-1, "L", "1"),
        "B2": (+1, "L", "2"),
        "gm_L": (-1, "2", "2"),
    }
    groups = tuple(UnitGroup(name, units[name], *wiring[name]) for name in wiring)

    cl = network.inductance * (units["B2"] * gm_unit) * (units["A2"] * gm_unit)
    return Ladder(groups=groups, c1=network.c1, cl=cl, c2=network.c2,
                  gm_unit=gm_unit, network=network)


LADDER = integrated_ladder()
GROUPS = {group.name: group for group in LADDER.groups}
UNITS = {group.name: group.units for group in LADDER.groups}


def ladder_nodes(f, gm_u=LADDER.gm_unit, c1=LADDER.c1, cl=LADDER.cl, c2=LADDER.c2,
                 units=None, complex_gm=None, g_out=None):
    """Node voltages (1, L, 2) per unit input x, shape f.shape + (3,)."""
    f = np.asarray(f, dtype=float)
    counts = dict(UNITS)
    for name, count in (units or {}).items():
        if name not in counts:
            raise ValueError(f"unknown unit group {name!r}")
        counts[name] = count
    extra = dict.fromkeys(NODES, 0.0)
    for node, conductance in (g_out or {}).items():
        if node not in extra:
            raise ValueError(f"unknown node {node!r}")
        extra[node] = conductance

    # complex_gm scales every unit alike, gm = gm_u * complex_gm (a number or a function of f, a lag is a negative angle)
    if complex_gm is None:
        gm = np.full(f.shape, gm_u, dtype=complex)
    elif callable(complex_gm):
        gm = gm_u * np.broadcast_to(np.asarray(complex_gm(f), dtype=complex), f.shape)
    else:
        gm = np.full(f.shape, gm_u * complex(complex_gm))

    # nodal matrix
    s = 2j * np.pi * f
    index = {node: k for k, node in enumerate(NODES)}
    matrix = np.zeros(f.shape + (3, 3), dtype=complex)
    drive = np.zeros(f.shape + (3, 1), dtype=complex)
    for node, capacitance in zip(NODES, (c1, cl, c2)):
        matrix[..., index[node], index[node]] += s * capacitance + extra[node]
    for name, group in GROUPS.items():
        current = counts[name] * group.sign * gm
        row = index[group.output]
        if group.input == "x":
            drive[..., row, 0] += current
        else:
            matrix[..., row, index[group.input]] -= current

    return np.linalg.solve(matrix, drive)[..., 0]


def ladder_gain(f, gm_u=LADDER.gm_unit, c1=LADDER.c1, cl=LADDER.cl, c2=LADDER.c2,
                units=None, complex_gm=None, g_out=None):
    """Complex gain from x to node 2."""
    nodes = ladder_nodes(f, gm_u=gm_u, c1=c1, cl=cl, c2=c2, units=units,
                         complex_gm=complex_gm, g_out=g_out)
    return nodes[..., 2]
