import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline


# NGSPICE WRDATA FILES

def read_table(path, columns, complex_values=False):
    """Read a wrdata file of `columns` vectors and return (x, v1, v2, ...).

    wrdata writes the scale before every vector, so each vector takes two
    columns (x, value), or three (x, real, imaginary) when it is complex.
    """
    path = Path(path)
    if columns < 1:
        raise ValueError("at least one vector is needed")
    width = 3 if complex_values else 2
    expected = columns * width

    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != expected:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {expected}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    x = table[:, 0]
    vectors = []
    for k in range(columns):
        first = k * width
        if not np.array_equal(table[:, first], x):
            raise ValueError(f"{path}: scale of vector {k + 1} differs from the first")
        if complex_values:
            vectors.append(table[:, first + 1] + 1j * table[:, first + 2])
        else:
            vectors.append(table[:, first + 1])
    return (x, *vectors)


# TRANSIENT

def checked_record(time, signal):
    """A transient record as float arrays, refused unless 1-D, finite and increasing in time."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 4:
        raise ValueError("time and signal must be 1-D, of equal length, with at least 4 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("non-finite sample")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time axis is not increasing")
    return time, signal


def harmonics(time, signal, f0, periods, count):
    """Peak amplitudes of harmonics 1..count over the last `periods` periods."""
    time, signal = checked_record(time, signal)
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError("f0 must be positive")
    if int(periods) != periods or periods < 1 or int(count) != count or count < 1:
        raise ValueError("periods and count must be positive whole numbers")
    periods, count = int(periods), int(count)

    span = periods / f0
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise ValueError(f"record of {time[-1] - time[0]:.4g} s is shorter than {periods} periods")

    # The time step is not uniform, so the window is resampled on a spline
    # before the DFT. Bin k * periods then falls exactly on harmonic k.
    points = periods * max(256, 16 * count)
    first = max(int(np.searchsorted(time, start)) - 3, 0)
    spline = CubicSpline(time[first:], signal[first:])
    uniform = spline(start + span * np.arange(points) / points)

    spectrum = np.fft.rfft(uniform)
    bins = periods * np.arange(1, count + 1)
    return 2 * np.abs(spectrum[bins]) / points


def period_fundamentals(time, signal, f0, periods, points=256):
    """Peak amplitude of the fundamental in each of the last `periods` whole periods, oldest first."""
    time, signal = checked_record(time, signal)
    if not (math.isfinite(f0) and f0 > 0):
        raise ValueError("f0 must be positive")
    if int(periods) != periods or periods < 1:
        raise ValueError("periods must be a positive whole number")
    periods = int(periods)

    period = 1 / f0
    start = time[-1] - periods * period
    if start < time[0] - 1e-9 * period:
        raise ValueError(f"record of {time[-1] - time[0]:.4g} s is shorter than {periods} periods")

    first = max(int(np.searchsorted(time, start)) - 3, 0)
    spline = CubicSpline(time[first:], signal[first:])
    phase = np.exp(-2j * np.pi * np.arange(points) / points)
    offsets = period * np.arange(points) / points
    return np.array([2 * abs(np.sum(spline(start + index * period + offsets) * phase)) / points
                     for index in range(periods)])


def envelope_change_pct(time, signal, f0, periods):
    """How far the fundamental of the last period lies from that of the first of the last `periods`,
    in % of the first. The magnitude is returned, so a falling envelope reads as positive too."""
    if int(periods) != periods or periods < 2:
        raise ValueError("need at least two periods to compare")
    amplitudes = period_fundamentals(time, signal, f0, periods)
    if not amplitudes[0] > 0:
        raise ValueError("no fundamental in the first period")
    return float(100 * abs(amplitudes[-1] / amplitudes[0] - 1))


def latch_code(levels, supply, margin=0.2):
    """The code that latch outputs hold over a record, from one array of levels a bit, bit 0 first.

    Every sample of a bit must lie within `margin` of the supply from one rail, and the same rail
    throughout, or the code was not held.
    """
    if not (math.isfinite(supply) and supply > 0) or not 0 < margin < 0.5:
        raise ValueError("supply must be positive and the margin under half of it")
    if len(levels) == 0:
        raise ValueError("no latch output")
    code = 0
    for bit, level in enumerate(levels):
        level = np.asarray(level, dtype=float)
        if level.ndim != 1 or level.size == 0 or not np.all(np.isfinite(level)):
            raise ValueError(f"bit {bit}: need a 1-D finite record")
        if np.all(level >= (1 - margin) * supply):
            code |= 1 << bit
        elif not np.all(level <= margin * supply):
            raise ValueError(f"bit {bit} leaves its rail, between {level.min():.3g} and {level.max():.3g} V")
    return code


def thd_dbc(amplitudes):
    amplitudes = np.abs(np.asarray(amplitudes, dtype=float))
    if amplitudes.ndim != 1 or amplitudes.size < 2:
        raise ValueError("need the fundamental and at least one harmonic")
    if not np.all(np.isfinite(amplitudes)) or amplitudes[0] <= 0:
        raise ValueError("fundamental must be positive and every amplitude finite")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    if distortion == 0:
        return -math.inf
    return 20 * math.log10(distortion / amplitudes[0])


def h3_rejection_db(source, output):
    """How much lower the third harmonic's share is at the output than at the source, in dB."""
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if source.size < 3 or output.size < 3:
        raise ValueError("need harmonics 1 to 3 of both signals")
    picked = np.array([source[0], source[2], output[0], output[2]])
    if not (np.all(np.isfinite(picked)) and np.all(picked > 0)):
        raise ValueError("the fundamental and third harmonic must be positive and finite")
    return float(20 * math.log10(source[2] / source[0]) - 20 * math.log10(output[2] / output[0]))


# AC SWEEPS

def _sweep(freq, magnitude_db):
    freq = np.asarray(freq, dtype=float)
    magnitude_db = np.asarray(magnitude_db, dtype=float)
    if freq.ndim != 1 or freq.shape != magnitude_db.shape or freq.size == 0:
        raise ValueError("freq and magnitude must be 1-D, non-empty and of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(magnitude_db))):
        raise ValueError("non-finite sample in sweep")
    if freq[0] <= 0 or not np.all(np.diff(freq) > 0):
        raise ValueError("frequencies must be positive and increasing")
    return freq, magnitude_db


def peak(freq, magnitude_db):
    """Frequency and value of the maximum, from a parabola in log f."""
    freq, magnitude_db = _sweep(freq, magnitude_db)
    top = int(np.argmax(magnitude_db))
    if top == 0 or top == freq.size - 1:
        raise ValueError("maximum at the end of the sweep, the peak is not bracketed")

    x = np.log10(freq[top - 1:top + 2])
    y = magnitude_db[top - 1:top + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return float(freq[top]), float(magnitude_db[top])
    vertex = -b / (2 * a)
    return float(10 ** (x[1] + vertex)), float(c - b**2 / (4 * a))


def gain_at(freq, magnitude_db, f):
    freq, magnitude_db = _sweep(freq, magnitude_db)
    if not (freq[0] <= f <= freq[-1]):
        raise ValueError(f"{f:.4g} Hz is outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return float(np.interp(math.log10(f), np.log10(freq), magnitude_db))


# TUNING CODES

def nearest_code(peaks, target):
    if not peaks:
        raise ValueError("no codes")
    if not all(math.isfinite(value) for value in peaks.values()):
        raise ValueError("non-finite peak frequency")
    return min(sorted(peaks), key=lambda code: abs(peaks[code] - target))


def end_room_pct(peaks, target):
    """How far inside the end codes the search target lies, in % of the target: the lesser of the
    room below it to code 0's peak and above it to the top code's peak. Negative when it lies outside."""
    if not peaks:
        raise ValueError("no peaks")
    codes = sorted(peaks)
    values = [peaks[code] for code in codes]
    if not all(math.isfinite(value) and value > 0 for value in values) or not (math.isfinite(target) and target > 0):
        raise ValueError("peaks and target must be positive and finite")
    if values[-1] <= values[0]:
        raise ValueError("the peak does not rise with the code")
    return 100 * min(target - values[0], values[-1] - target) / target


def _codes(values):
    values = np.asarray(values, dtype=float)
    if values.shape != (16,) or not np.all(np.isfinite(values)):
        raise ValueError("need 16 finite values, codes 0 to 15")
    nominal = (values[7] + values[8]) / 2
    if nominal <= 0 or np.any(values <= 0):
        raise ValueError("values must be positive")
    return values, nominal


def largest_step(values):
    """Largest adjacent step in %, of the nominal and of the lower code."""
    values, nominal = _codes(values)
    steps = np.abs(np.diff(values))
    return (float(100 * steps.max() / nominal),
            float(100 * np.max(steps / values[:-1])))


def range_pct(values):
    """Deviation of codes 0 and 15 from the nominal in %."""
    values, nominal = _codes(values)
    return (float(100 * (values[0] / nominal - 1)),
            float(100 * (values[15] / nominal - 1)))
