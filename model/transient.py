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
    phasors: np.ndarray     # (row, harmonic), complex peak volts at the output, cos(k w t) at 0
    harmonics: np.ndarray   # their magnitudes
    fundamental: np.ndarray
    thd_dbc: np.ndarray
    drive: np.ndarray       # (row, harmonic), the square's own at the drive, before the front end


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


# DRIVE

def square_harmonics(amplitude, duty, f0=CARRIER_HZ, terms=CARRIER_TERMS):
    """Mean and complex harmonics 1..terms of a differential square of +/- amplitude with 1 ns edges,
    high from t = 0 for duty d of the period: s(t) = mean + Re(sum c_k exp(j k w t))."""
    k = np.arange(1, terms + 1)
    # trapezoid of duty d: a rectangle of width d T convolved with the edge
    size = 2 * amplitude * 2 * np.sin(np.pi * k * duty) / (np.pi * k) * np.sinc(k * f0 * EDGE)
    return amplitude * (2 * duty - 1), size * np.exp(-1j * np.pi * k * duty)


def front_response(front, f0=CARRIER_HZ, terms=CARRIER_TERMS):
    """x per volt of drive at DC (the front end's lowest point) and at each carrier harmonic."""
    response = front.x_per_drive(f0 * np.arange(1, terms + 1))
    return float(front.x_per_drive(front.frequency[:1])[0].real), response


def square(amplitude, duty, times, response=(1.0, 1.0), f0=CARRIER_HZ):
    """The square drive through a front end given as (DC gain, complex gain at each harmonic), and its
    time derivative, both as sums of the carrier's harmonics."""
    mean, coefficients = square_harmonics(amplitude, duty, f0)
    at_dc, at_harmonics = response
    through = coefficients * np.broadcast_to(np.asarray(at_harmonics, dtype=complex), coefficients.shape)
    k = np.arange(1, coefficients.size + 1)
    turn = np.exp(2j * np.pi * f0 * np.outer(times, k))
    value = (turn @ through).real + at_dc * mean
    slope = (turn @ (through * 2j * np.pi * f0 * k)).real
    return value, slope


# OUTPUT

def phasors(record, count, periods=RECORDED, steps=STEPS):
    """Complex peak amplitudes of harmonics 1..count over the last whole periods of a record sampled
    `steps` times a period from t = 0, so that a cos(k w t + p) comes out as a exp(j p)."""
    record = np.atleast_2d(np.asarray(record, dtype=float))
    window = periods * steps
    if record.shape[-1] < window + 1:
        raise ValueError(f"record of {record.shape[-1]} points is shorter than {periods} periods")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a non-finite value")
    end = record.shape[-1] - 1
    if end % steps:
        raise ValueError("the record does not end on a whole period")
    spectrum = np.fft.rfft(record[:, end - window:end], axis=-1)
    return 2 * spectrum[:, periods * np.arange(1, count + 1)] / window


def third_share(harmonics):
    """The third harmonic over the fundamental's magnitude, turned to the fundamental's phase."""
    harmonics = np.asarray(harmonics, dtype=complex)
    first, third = harmonics[..., 0], harmonics[..., 2]
    if np.any(first == 0):
        raise ValueError("no fundamental")
    return third / np.abs(first) * np.exp(-3j * np.angle(first))


def rejection_db(drive_share, output_share):
    """How much lower a third-harmonic share is at the output than at the drive, in dB."""
    return 20 * np.log10(np.abs(drive_share)) - 20 * np.log10(np.abs(output_share))


# SOLUTION

def _linear_mask(ladder, linear):
    """One row of flags per solution, true where the group's units keep only their linear term."""
    names = [group.name for group in ladder.groups]
    rows = []
    for chosen in linear:
        chosen = {chosen} if isinstance(chosen, str) else set(chosen)
        unknown = chosen - set(names)
        if unknown:
            raise ValueError(f"unknown unit group {sorted(unknown)[0]!r}")
        rows.append([name in chosen for name in names])
    return np.array(rows, dtype=bool).reshape(len(rows), len(names))


def solve(ladder, transfer, amplitudes, linear, duty=0.5, ratio=None, front=None, f0=CARRIER_HZ):
    """The ladder in time with fixed-step RK4, one solution for each amplitude and set of linear groups.

    The linear parts are the frequency model's at the carrier: every admittance is split into a
    conductance and a capacitance there, and each group's gm into the fitted transfer, scaled to the
    real part of its gm, and a transcapacitance for the imaginary part. A group made linear keeps the
    fit's linear term alone. The output conductance stays linear. The drive is the square through the
    measured front end (or through a plain ratio if given).
    """
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    linear_rows = _linear_mask(ladder, linear)
    if amplitudes.size != linear_rows.shape[0]:
        raise ValueError("need one set of linear groups for each amplitude")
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
        response = (ratio, ratio)
    elif front is not None:
        response = front_response(front, f0)
    else:
        raise ValueError("need the front end or a ratio")

    # DRIVE ON A HALF-STEP GRID
    step = 1 / (f0 * STEPS)
    total = PERIODS * STEPS
    half = np.arange(2 * total + 1) * step / 2
    drive = {amplitude: square(amplitude, duty, half, response, f0) for amplitude in set(amplitudes.tolist())}
    x = np.array([drive[amplitude][0] for amplitude in amplitudes.tolist()])
    dx = np.array([drive[amplitude][1] for amplitude in amplitudes.tolist()])

    def slope_of(v, index):
        inputs = np.concatenate([x[:, index, None], v], axis=1)[:, sources]
        shaped = np.where(linear_rows, slope * inputs, np.polyval(coefficients, np.clip(inputs, -reach, reach)))
        current = shaped @ weights - v @ conductance.T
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

    found = phasors(record, HARMONICS)
    own = np.array([square_harmonics(amplitude, duty, f0, HARMONICS)[1] for amplitude in amplitudes])
    thd = np.array([measure.thd_dbc(row) for row in np.abs(found)])
    return Result(amplitudes, duty, found, np.abs(found), np.abs(found[:, 0]), thd, own)


def run(ladder, transfer, amplitudes, duty=0.5, ratio=None, front=None, f0=CARRIER_HZ, linear=()):
    """solve() at each amplitude with the same groups made linear."""
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    return solve(ladder, transfer, amplitudes, [linear] * amplitudes.size, duty, ratio, front, f0)


# ATTRIBUTION

@dataclass
class Attribution:
    """Third-harmonic shares at the output, each referred to the fundamental's phase (third_share)."""
    drive: complex             # the square's own at the drive
    full: complex              # every group nonlinear
    linear: complex            # every group linear
    groups: dict               # name: full less the solution with that group alone linear
    fundamental: float         # output, every group nonlinear

    @property
    def units(self):
        return self.full - self.linear

    def rejection_db(self, share):
        return float(rejection_db(self.drive, share))

    def phase_deg(self, share):
        """Phase of a share against the linear part, -180 to 180 degrees."""
        return float(np.degrees(np.angle(share / self.linear)))


def attribute(ladder, transfer, amplitude, duty=0.5, ratio=None, front=None, f0=CARRIER_HZ):
    """Every group nonlinear, every group linear, then each group alone made linear, in one solution."""
    names = [group.name for group in ladder.groups]
    linear = [(), names, *([name] for name in names)]
    result = solve(ladder, transfer, [amplitude] * len(linear), linear, duty, ratio, front, f0)
    shares = third_share(result.phasors)
    full = complex(shares[0])
    return Attribution(complex(third_share(result.drive[0])), full, complex(shares[1]),
                       {name: full - complex(share) for name, share in zip(names, shares[2:])},
                       float(result.fundamental[0]))


def _strip(ladder):
    """The ladder with every gm set to zero, so that its matrix holds only the linear loading."""
    return replace(ladder, groups=tuple(replace(group, gm=np.zeros_like(group.gm)) for group in ladder.groups))
