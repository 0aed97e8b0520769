from dataclasses import dataclass, replace

import numpy as np

from benches import measure
from model.ladder import INDEX, equations

CARRIER_HZ = 4e6
EDGE = 1e-9           # the square bench's carrier edges
HARMONICS = 11
PERIODS = 40          # the envelope settles in about two periods at a loaded Q of 5
RECORDED = 8
STEPS = 256           # per carrier period
CARRIER_TERMS = 100   # harmonics of the square drive
DEGREE = 9


@dataclass
class Result:
    amplitudes: np.ndarray
    duty: float
    harmonics: np.ndarray   # (amplitude, harmonic), peak volts at the output
    fundamental: np.ndarray
    thd_dbc: np.ndarray


def polynomial(transfer, degree=DEGREE):
    """Least-squares fit of the unit's output current against its input, with no offset at 0 V."""
    coefficients = np.polyfit(transfer.volts, transfer.amps, degree)
    coefficients[-1] = 0.0
    slope = coefficients[-2]
    if not slope > 0:
        raise ValueError("the unit's large-signal transfer does not rise through 0 V")
    return coefficients, float(np.max(np.abs(transfer.volts)))


def _at(values, frequency, f):
    values = np.asarray(values)
    if values.ndim == 0:
        return complex(values)
    moved = np.moveaxis(values, 0, -1)
    rows = [np.interp(np.log10(f), np.log10(frequency), row.real) + 1j * np.interp(np.log10(f), np.log10(frequency), row.imag)
            for row in moved.reshape(-1, frequency.size)]
    return np.array(rows).reshape(moved.shape[:-1])


def front_pole(front, ladder):
    """One-pole fit of x per volt of drive: the gain at the lowest frequency and the pole from the
    phase at the highest. The carrier's harmonics reach far above the measured band, where only the
    attenuator's RC with the gates at x is left."""
    response = front.x_per_drive(ladder)
    pole = -front.frequency[-1] / np.tan(np.angle(response[-1]))
    return abs(response[0]), float(pole)


def square(amplitude, duty, times, gain=1.0, pole=np.inf, f0=CARRIER_HZ):
    """Differential square drive of +/- amplitude with 1 ns edges, through a one-pole front end,
    and its time derivative, both as sums of the carrier's harmonics."""
    k = np.arange(1, CARRIER_TERMS + 1)
    # trapezoid of duty d: a rectangle of width d T convolved with the edge
    coefficient = 2 * amplitude * 2 * np.sin(np.pi * k * duty) / (np.pi * k) * np.sinc(k * f0 * EDGE)
    response = gain / (1 + 1j * k * f0 / pole)
    phase = 2 * np.pi * f0 * np.outer(times - duty / (2 * f0), k)
    value = (coefficient * response * np.exp(1j * phase)).real.sum(axis=-1) + gain * amplitude * (2 * duty - 1)
    slope = (coefficient * response * 1j * 2 * np.pi * f0 * k * np.exp(1j * phase)).real.sum(axis=-1)
    return value, slope


def run(ladder, transfer, amplitudes, duty=0.5, ratio=None, front=None, f0=CARRIER_HZ):
    """The ladder in time, each group's gm the unit's large-signal transfer, with fixed-step RK4.

    The linear parts are the frequency model's at the carrier: every admittance is split into a
    conductance and a capacitance there, and each group's gm into the fitted transfer, scaled to the
    real part of its gm, and a transcapacitance for the imaginary part. The output conductance
    stays linear. The drive is the square through the attenuator (ratio alone if given).
    """
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    coefficients, reach = polynomial(transfer)
    slope = coefficients[-2]
    omega = 2 * np.pi * f0

    # LINEAR PART AT THE CARRIER
    bare = _strip(ladder)
    matrix, _ = equations(bare)
    admittance = _at(matrix, ladder.frequency, f0)
    conductance, capacitance = admittance.real, admittance.imag / omega
    sources = np.zeros(len(ladder.groups), dtype=int)     # 0 for x, else 1 + node
    weights = np.zeros((len(ladder.groups), 3))
    from_x = np.zeros(3)                                    # transcapacitance from x
    for index, group in enumerate(ladder.groups):
        gm = _at(group.gm, ladder.frequency, f0)
        out = INDEX[group.output]
        weights[index, out] = group.units * group.sign * gm.real / slope
        transcap = group.units * group.sign * gm.imag / omega
        if group.input == "x":
            from_x[out] += transcap
        else:
            sources[index] = 1 + INDEX[group.input]
            capacitance[out, INDEX[group.input]] -= transcap
    inverse = np.linalg.inv(capacitance)

    if ratio is not None:
        gain, pole = ratio, np.inf
    else:
        gain, pole = front_pole(front, ladder)

    # DRIVE ON A HALF-STEP GRID
    step = 1 / (f0 * STEPS)
    total = PERIODS * STEPS
    half = np.arange(2 * total + 1) * step / 2
    drive = [square(amplitude, duty, half, gain, pole, f0) for amplitude in amplitudes]
    x = np.array([value for value, _ in drive])
    dx = np.array([derivative for _, derivative in drive])

    def slope_of(v, index):
        inputs = np.concatenate([x[:, index, None], v], axis=1)[:, sources]
        current = np.polyval(coefficients, np.clip(inputs, -reach, reach)) @ weights - v @ conductance.T
        current += np.outer(dx[:, index], from_x)
        return current @ inverse.T

    v = np.zeros((amplitudes.size, 3))
    record = np.empty((amplitudes.size, total + 1))
    record[:, 0] = v[:, INDEX["2"]]
    for n in range(total):
        k1 = slope_of(v, 2 * n)
        k2 = slope_of(v + step / 2 * k1, 2 * n + 1)
        k3 = slope_of(v + step / 2 * k2, 2 * n + 1)
        k4 = slope_of(v + step * k3, 2 * n + 2)
        v = v + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        record[:, n + 1] = v[:, INDEX["2"]]
    if not np.all(np.isfinite(record)):
        raise ValueError("the time model diverged")

    times = np.arange(total + 1) * step
    harmonics = np.array([measure.harmonics(times, row, f0, RECORDED, HARMONICS) for row in record])
    thd = np.array([measure.thd_dbc(row) for row in harmonics])
    return Result(amplitudes, duty, harmonics, harmonics[:, 0], thd)


def _strip(ladder):
    """The ladder with every gm set to zero, so that its matrix holds only the linear loading."""
    return replace(ladder, groups=tuple(replace(group, gm=np.zeros_like(group.gm)) for group in ladder.groups))
