from dataclasses import dataclass

import numpy as np

from design import pi
from model import ladder as ladders
from model.ladder import INDEX, Group, Ladder

GYRATOR_GROUPS = ("A1", "A2", "B1", "B2")


@dataclass(frozen=True)
class FrontEnd:
    """The attenuator seen from x (open-circuit ratio to the drive, admittance into x) and gm_in's
    input admittance on x, every unit of the group, on the front end's own grid."""
    frequency: np.ndarray
    ratio: np.ndarray
    admittance: np.ndarray
    load: np.ndarray

    def x_per_drive(self, frequency):
        """x per volt of drive with gm_in's inputs on x."""
        return interpolated(self.frequency, self.ratio * self.admittance / (self.admittance + self.load), frequency)

    def share_at_x(self, frequency):
        """The part of a voltage in series with the attenuator's output that reaches x under gm_in's load."""
        return interpolated(self.frequency, self.admittance / (self.admittance + self.load), frequency)


def interpolated(frequency, values, at):
    """Complex values at other frequencies, log magnitude and unwrapped phase taken linearly in log f.

    Below the grid the lowest point holds. Above it the magnitude keeps its slope over the top tenth of a
    decade and the phase its top value, as an RC front end's does far above its poles. Only the drive's
    edges reach there.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or values.shape != frequency.shape:
        raise ValueError("need one value for each of at least two frequencies")
    if not (np.all(np.diff(frequency) > 0) and frequency[0] > 0):
        raise ValueError("the frequencies must be positive and rising")
    if not (np.all(np.isfinite(values)) and np.all(values != 0)):
        raise ValueError("every value must be finite and non-zero")
    at = np.asarray(at, dtype=float)
    if np.any(~np.isfinite(at)) or np.any(at <= 0):
        raise ValueError("frequencies to interpolate at must be positive")

    grid, where = np.log10(frequency), np.log10(at)
    level, phase = np.log(np.abs(values)), np.unwrap(np.angle(values))
    below = int(np.argmin(np.abs(grid - (grid[-1] - 0.1))))
    slope = (level[-1] - level[below]) / (grid[-1] - grid[below])
    magnitude = np.interp(where, grid, level) + slope * np.clip(where - grid[-1], 0.0, None)
    return np.exp(magnitude + 1j * np.interp(where, grid, phase))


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
