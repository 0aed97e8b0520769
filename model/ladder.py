from dataclasses import dataclass, replace

import numpy as np

from design import pi

NODES = pi.NODES
INDEX = {node: k for k, node in enumerate(NODES)}


@dataclass(frozen=True)
class Group:
    """A group of identical units. Per-unit values are differential, (p - n) / 2 per volt.

    gm is the current out of the output per volt in (minus y21). y11, y12 and y22 are the unit's own
    loading; they are zero where the fixed admittance already holds them (the measured gyrator).
    """
    name: str
    units: int
    sign: int
    input: str
    output: str
    gm: np.ndarray
    y11: np.ndarray | float = 0.0
    y12: np.ndarray | float = 0.0
    y22: np.ndarray | float = 0.0


@dataclass(frozen=True)
class Ladder:
    frequency: np.ndarray
    groups: tuple[Group, ...]
    fixed: np.ndarray  # (frequency, 3, 3), every admittance that is not a group's

    def group(self, name):
        for group in self.groups:
            if group.name == name:
                return group
        raise ValueError(f"unknown unit group {name!r}")


# NODAL EQUATIONS

def _errors(ladder, errors):
    """Relative gm error of each group, broadcast to (draws..., 1)."""
    errors = errors or {}
    unknown = set(errors) - {group.name for group in ladder.groups}
    if unknown:
        raise ValueError(f"unknown unit group {sorted(unknown)[0]!r}")
    return {group.name: np.asarray(errors.get(group.name, 0.0), dtype=float)[..., None] for group in ladder.groups}


def equations(ladder, errors=None):
    """Nodal matrix and the current drive per volt at x, shapes (..., F, 3, 3) and (..., F, 3)."""
    scale = _errors(ladder, errors)
    shape = np.broadcast_shapes(*(value.shape for value in scale.values()), ladder.frequency.shape)
    matrix = np.broadcast_to(ladder.fixed, shape + (3, 3)).astype(complex)
    drive = np.zeros(shape + (3,), dtype=complex)

    for group in ladder.groups:
        gm = group.units * group.sign * group.gm * (1 + scale[group.name])
        out = INDEX[group.output]
        matrix[..., out, out] += group.units * np.asarray(group.y22)
        if group.input == "x":
            drive[..., out] += gm
            continue
        into = INDEX[group.input]
        matrix[..., out, into] -= gm
        matrix[..., into, into] += group.units * np.asarray(group.y11)
        matrix[..., into, out] += group.units * group.sign * np.asarray(group.y12)
    return matrix, drive


def nodes(ladder, errors=None):
    """Node voltages (1, L, 2) per volt at x."""
    matrix, drive = equations(ladder, errors)
    return np.linalg.solve(matrix, drive[..., None])[..., 0]


def gain(ladder, errors=None):
    """Complex gain from x to node 2, the output."""
    return nodes(ladder, errors)[..., INDEX["2"]]


def transimpedance(ladder, errors=None):
    """Output voltage per ampere injected at each node, shape (..., F, 3)."""
    matrix, _ = equations(ladder, errors)
    inverse = np.linalg.inv(matrix)
    return inverse[..., INDEX["2"], :]


# FIGURES

def peaks(frequency, gain_db):
    """Frequency and value of the maximum along the last axis, from a parabola in log f.

    The same rule as benches.measure.peak, applied to many responses at once.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    top = np.argmax(gain_db, axis=-1)
    if np.any(top == 0) or np.any(top == frequency.size - 1):
        raise ValueError("maximum at the end of the sweep, the peak is not bracketed")
    x = np.log10(frequency)
    left, middle, right = (np.take_along_axis(gain_db, (top + k)[..., None], axis=-1)[..., 0] for k in (-1, 0, 1))
    step_left, step_right = x[top] - x[top - 1], x[top + 1] - x[top]

    # parabola through three points with unequal steps, vertex relative to the middle point
    slope_left = (middle - left) / step_left
    slope_right = (right - middle) / step_right
    curvature = (slope_right - slope_left) / (step_left + step_right)
    slope = slope_left + curvature * step_left
    bent = curvature < 0
    safe = np.where(bent, curvature, -1.0)
    offset = np.where(bent, -slope / (2 * safe), 0.0)
    value = np.where(bent, middle - slope**2 / (4 * safe), middle)
    return 10 ** (x[top] + offset), value


def figures(ladder, errors=None):
    """Peak (Hz), loss at the peak (dB) and attenuation at 12 MHz against the peak (dB)."""
    level = 20 * np.log10(np.abs(gain(ladder, errors)))
    peak_hz, peak_db = peaks(ladder.frequency, level)
    at_12 = np.apply_along_axis(lambda row: np.interp(np.log10(12e6), np.log10(ladder.frequency), row), -1, level)
    return peak_hz, -peak_db, peak_db - at_12


# NOISE

def output_noise(ladder, unit_density, x_density=None):
    """Output voltage noise density (V/rtHz): every unit's output current noise through the ladder,
    and the noise at x through gm_in. Units are independent, so powers add."""
    reach = np.abs(transimpedance(ladder)) ** 2
    power = np.zeros(ladder.frequency.shape)
    for group in ladder.groups:
        power += group.units * unit_density**2 * reach[..., INDEX[group.output]]
    if x_density is not None:
        power += (x_density * np.abs(gain(ladder))) ** 2
    return np.sqrt(power)


def integrated(frequency, density, low, high):
    """RMS of a density over a band, by the trapezoid rule on a fine log grid."""
    fine = np.geomspace(low, high, 2001)
    power = np.interp(np.log10(fine), np.log10(frequency), density**2)
    return float(np.sqrt(np.trapezoid(power, fine)))


# OTHER GRIDS AND GM

def resampled(ladder, frequency):
    """The same ladder on another frequency grid, every measured value interpolated in log f."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.min() < ladder.frequency.min() * (1 - 1e-9) or frequency.max() > ladder.frequency.max() * (1 + 1e-9):
        raise ValueError("the new grid reaches outside the measured band")
    old, new = np.log10(ladder.frequency), np.log10(frequency)

    def over(value):
        value = np.asarray(value)
        if value.ndim == 0:
            return value
        moved = np.moveaxis(value, 0, -1)
        rows = [np.interp(new, old, row.real) + 1j * np.interp(new, old, row.imag) for row in moved.reshape(-1, old.size)]
        return np.moveaxis(np.array(rows).reshape(moved.shape[:-1] + (new.size,)), -1, 0)

    groups = tuple(replace(group, gm=over(group.gm), y11=over(group.y11), y12=over(group.y12), y22=over(group.y22))
                   for group in ladder.groups)
    return Ladder(frequency, groups, over(ladder.fixed))


def scaled(ladder, gm=1.0, names=None):
    """Every unit's gm, or only the named groups', multiplied by gm."""
    names = set(names) if names is not None else {group.name for group in ladder.groups}
    return replace(ladder, groups=tuple(replace(group, gm=group.gm * gm) if group.name in names else group
                                        for group in ladder.groups))


# IDEAL LADDER

def ideal(frequency, gm_unit=pi.LADDER.gm_unit, c1=pi.LADDER.c1, cl=pi.LADDER.cl, c2=pi.LADDER.c2):
    """The prototype's ladder with ideal units: real gm, no loading, the three ladder capacitors."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    fixed = np.zeros(frequency.shape + (3, 3), dtype=complex)
    for node, capacitance in zip(NODES, (c1, cl, c2)):
        fixed[..., INDEX[node], INDEX[node]] = s * capacitance
    gm = np.full(frequency.shape, gm_unit, dtype=complex)
    groups = tuple(Group(group.name, group.units, group.sign, group.input, group.output, gm)
                   for group in pi.LADDER.groups)
    return Ladder(frequency, groups, fixed)
