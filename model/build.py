from dataclasses import dataclass

import numpy as np

from design import pi
from model import ladder as ladders
from model.ladder import INDEX, Group, Ladder

GYRATOR_GROUPS = ("A1", "A2", "B1", "B2")


@dataclass(frozen=True)
class FrontEnd:
    """The attenuator seen from x: open-circuit ratio to the drive and the admittance into x."""
    frequency: np.ndarray
    ratio: np.ndarray
    admittance: np.ndarray

    def x_per_drive(self, ladder):
        """x per volt of drive with gm_in's inputs on x."""
        group = ladder.group("gm_in")
        load = group.units * np.asarray(group.y11)
        return self.ratio * self.admittance / (self.admittance + load)


def from_blocks(unit, gyrator, capacitors):
    """The three-node ladder from one unit's two-port, the gyrator's measured three-port and the
    capacitors on each node, every one on the same frequency grid.

    gm_in, gm_s and gm_L are units outside the gyrator and take the unit's two-port. Inside the
    gyrator, each group's gm is read from the three-port less the reverse feedthrough of the group
    that drives back, and the rest of the three-port (node loading, wiring) is fixed admittance.
    """
    frequency = unit.frequency
    if not (np.allclose(gyrator[0], frequency) and np.allclose(capacitors[0], frequency)):
        raise ValueError("the blocks were run on different frequency grids")
    measured = gyrator[1]
    fixed = np.array(measured, dtype=complex)
    groups = []
    for design in pi.LADDER.groups:
        if design.name not in GYRATOR_GROUPS:
            groups.append(Group(*design, gm=-unit.y21, y11=unit.y11, y12=unit.y12, y22=unit.y22))
            continue
        into, out = INDEX[design.input], INDEX[design.output]
        reverse = sum(other.units * other.sign * unit.y12 for other in pi.LADDER.groups
                      if other.name in GYRATOR_GROUPS and other.input == design.output and other.output == design.input)
        y21 = (measured[:, out, into] - reverse) / (design.units * design.sign)
        fixed[:, out, into] = reverse
        groups.append(Group(*design, gm=-y21))
    for node, admittance in capacitors[1].items():
        fixed[:, INDEX[node], INDEX[node]] += admittance
    return Ladder(frequency, tuple(groups), fixed)
