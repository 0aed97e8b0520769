import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.measure import (
    envelope_change_pct,
    gain_at,
    harmonics,
    largest_step,
    latch_code,
    nearest_code,
    peak,
    period_fundamentals,
    range_pct,
    read_table,
    thd_dbc,
    h3_rejection_db,
    end_room_pct,
)

CASES = Path(__file__).parent / "cases"
F0 = 4e6


def uneven_time(stop, points, seed):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, points - 1)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


def run_ngspice(tmp_path, deck):
    (tmp_path / "check.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.cir"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


# READ_TABLE

def test_read_two_vectors():
    x, first, second = read_table(CASES / "two_vectors.txt", 2)
    assert x.tolist() == [1e6, 2e6, 4e6]
    assert first.tolist() == [-1.0, -2.5, 3.25]
    assert second.tolist() == [45.0, 30.0, -15.0]


def test_read_complex_vectors():
    x, first, second = read_table(CASES / "two_complex.txt", 2, complex_values=True)
    assert x.tolist() == [1e6, 2e6]
    assert first.tolist() == [0.5 - 0.2j, -0.75 + 0.125j]
    assert second.tolist() == [1.0, 1j]


@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "scale_mismatch.txt", "empty.txt"])
def test_read_bad_file_fails(name):
    with pytest.raises(ValueError):
        read_table(CASES / name, 2)


def test_read_wrong_vector_count_fails():
    with pytest.raises(ValueError):
        read_table(CASES / "two_vectors.txt", 1)
    with pytest.raises(ValueError):
        read_table(CASES / "two_vectors.txt", 3)


def test_read_missing_file_fails():
    with pytest.raises(OSError):
        read_table(CASES / "no_such_file.txt", 2)


def test_read_ngspice_ac_output(tmp_path):
    run_ngspice(tmp_path, """rc low-pass for wrdata
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
ac dec 10 1k 10meg
wrdata real.txt vdb(out) vp(out)
wrdata complex.txt v(out)
.endc
.end
""")
    freq, magnitude_db, phase = read_table(tmp_path / "real.txt", 2)
    expected = 1 / (1 + 2j * np.pi * freq * 1e-6)
    assert magnitude_db == pytest.approx(20 * np.log10(np.abs(expected)), abs=1e-4)
    assert phase == pytest.approx(np.angle(expected), abs=1e-5)

    freq, response = read_table(tmp_path / "complex.txt", 1, complex_values=True)
    assert response == pytest.approx(1 / (1 + 2j * np.pi * freq * 1e-6), abs=1e-6)


# HARMONICS AND THD

def test_harmonics_of_three_tone_sine():
    time = uneven_time(10.37 / F0, 4000, seed=1)
    phase = 2 * np.pi * F0 * time + 0.4

    # Amplitude 3 before the last six periods, so using the start of the record shows up.
    settled = time >= time[-1] - 6.2 / F0
    envelope = np.where(settled, 1.0, 3.0)
    signal = 0.25 + envelope * (np.sin(phase) + np.sin(3 * phase) / 3 + np.sin(5 * phase) / 5)

    amplitudes = harmonics(time, signal, F0, periods=6, count=7)
    assert amplitudes == pytest.approx([1, 0, 1 / 3, 0, 1 / 5, 0, 0], abs=1e-5)
    assert thd_dbc(amplitudes) == pytest.approx(20 * math.log10(math.sqrt(1 / 9 + 1 / 25)), abs=1e-4)


def test_harmonics_of_trapezoid():
    period = 1 / F0
    rise = period / 40
    time = uneven_time(8 * period, 20000, seed=2)
    position = (time / period) % 1.0

    # Odd-symmetric trapezoid of amplitude 1, edges centred on the zero crossings
    edge = rise / period
    corners = [0, edge / 2, 0.5 - edge / 2, 0.5 + edge / 2, 1 - edge / 2, 1]
    signal = np.interp(position, corners, [0, 1, 1, -1, -1, 0])

    amplitudes = harmonics(time, signal, F0, periods=5, count=9)
    k = np.arange(1, 10)
    sinc = np.sinc(k * edge)
    expected = np.where(k % 2 == 1, 4 / (np.pi * k) * sinc, 0.0)
    assert amplitudes == pytest.approx(expected, abs=1e-4)
    assert amplitudes[0] == pytest.approx(4 / np.pi * np.sinc(edge), rel=1e-4)


def test_harmonics_of_ngspice_output(tmp_path):
    run_ngspice(tmp_path, """three tones for harmonics
v1 a 0 sin(0 1 4meg)
v3 b a sin(0 0.333333333333 12meg)
v5 c b sin(0 0.2 20meg)
r1 c 0 1k
.control
set num_threads=1
tran 1n 3u
wrdata tran.txt v(c)
.endc
.end
""")
    time, signal = read_table(tmp_path / "tran.txt", 1)
    amplitudes = harmonics(time, signal, F0, periods=8, count=6)
    assert amplitudes == pytest.approx([1, 0, 1 / 3, 0, 0.2, 0], abs=1e-4)


def test_harmonics_record_too_short():
    time = np.linspace(0, 2.5 / F0, 500)
    signal = np.sin(2 * np.pi * F0 * time)
    assert harmonics(time, signal, F0, periods=2, count=3)[0] == pytest.approx(1, abs=1e-4)
    with pytest.raises(ValueError):
        harmonics(time, signal, F0, periods=3, count=3)


def test_harmonics_bad_time_axis():
    time = np.linspace(0, 4 / F0, 800)
    signal = np.sin(2 * np.pi * F0 * time)
    swapped = time.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    with pytest.raises(ValueError):
        harmonics(swapped, signal, F0, periods=2, count=3)
    repeated = time.copy()
    repeated[200] = repeated[199]
    with pytest.raises(ValueError):
        harmonics(repeated, signal, F0, periods=2, count=3)
    with pytest.raises(ValueError):
        harmonics(time, signal[:-1], F0, periods=2, count=3)
    with pytest.raises(ValueError):
        harmonics(time, signal, F0, periods=0, count=3)


def test_thd_known_values():
    assert thd_dbc([2.0, 1.0]) == pytest.approx(-6.0206, abs=1e-4)
    assert thd_dbc([1.0, 2.0]) == pytest.approx(6.0206, abs=1e-4)
    assert thd_dbc([1.0, 0.03, 0.04]) == pytest.approx(20 * math.log10(0.05), abs=1e-9)
    assert thd_dbc([1.0, 0.0, 0.0]) == -math.inf


@pytest.mark.parametrize("amplitudes", [[], [1.0], [0.0, 0.1], [1.0, math.nan]])
def test_thd_bad_input(amplitudes):
    with pytest.raises(ValueError):
        thd_dbc(amplitudes)


# ENVELOPE OVER THE WINDOW

PERIOD = 1 / F0


def period_mean(envelope_of, start):
    """Mean of an envelope over one period, by the trapezoid rule on a fine grid."""
    grid = np.linspace(start, start + PERIOD, 20001)
    return np.trapezoid(envelope_of(grid), grid) / PERIOD


def test_steady_sine_has_no_envelope_change():
    time = uneven_time(5e-6, 20000, seed=3)
    phase = 2 * np.pi * F0 * time + 0.9
    signal = 0.4 + 0.15 * np.sin(phase) + 0.002 * np.sin(3 * phase)
    amplitudes = period_fundamentals(time, signal, F0, 8)
    assert amplitudes == pytest.approx(np.full(8, 0.15), rel=1e-5)
    assert envelope_change_pct(time, signal, F0, 8) == pytest.approx(0.0, abs=1e-3)


def test_linear_rise_reads_its_known_change():
    # 1.5 % over the 7 periods between the first and the last period of the window
    time = uneven_time(5e-6, 20000, seed=4)
    slope = 0.015 / (7 * PERIOD)
    stop = time[-1]

    def envelope_of(at):
        return 0.15 * (1 + slope * (at - (stop - 8 * PERIOD)))

    signal = envelope_of(time) * np.sin(2 * np.pi * F0 * time + 0.3)
    expected = 100 * (period_mean(envelope_of, stop - PERIOD) / period_mean(envelope_of, stop - 8 * PERIOD) - 1)
    assert expected == pytest.approx(1.5 / 1.001071, rel=1e-4)
    assert envelope_change_pct(time, signal, F0, 8) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("sense", [1, -1])
def test_rising_and_falling_envelopes_both_read_positive(sense):
    # exponential settling with a 1.5 us time constant, rising towards 0.15 or falling towards it
    time = uneven_time(5e-6, 25000, seed=5)
    stop = time[-1]

    def envelope_of(at):
        return 0.15 * (1 - sense * 0.2 * np.exp(-at / 1.5e-6))

    signal = envelope_of(time) * np.sin(2 * np.pi * F0 * time + 1.7) - 0.05
    first = period_mean(envelope_of, stop - 8 * PERIOD)
    last = period_mean(envelope_of, stop - PERIOD)
    expected = 100 * abs(last / first - 1)
    assert (last > first) == (sense == 1)
    assert expected > 1.5
    # the period mean of the envelope leaves out a small term of its slope
    assert envelope_change_pct(time, signal, F0, 8) == pytest.approx(expected, rel=1e-2)


def test_envelope_uses_only_the_last_periods():
    # a large first microsecond must not reach a window of the last 8 periods
    time = uneven_time(5e-6, 20000, seed=6)
    envelope = np.where(time < 1e-6, 3.0, 1.0)
    signal = envelope * np.sin(2 * np.pi * F0 * time)
    assert envelope_change_pct(time, signal, F0, 8) == pytest.approx(0.0, abs=1e-3)
    assert envelope_change_pct(time, signal, F0, 17) > 50


def test_envelope_record_too_short():
    time = np.linspace(0, 7.5 * PERIOD, 3000)
    signal = np.sin(2 * np.pi * F0 * time)
    assert envelope_change_pct(time, signal, F0, 7) == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(ValueError):
        envelope_change_pct(time, signal, F0, 8)
    with pytest.raises(ValueError):
        envelope_change_pct(time, signal, F0, 1)


def test_envelope_garbled_record():
    time = np.linspace(0, 10 * PERIOD, 4000)
    signal = np.sin(2 * np.pi * F0 * time)
    broken = signal.copy()
    broken[2000] = np.nan
    with pytest.raises(ValueError):
        envelope_change_pct(time, broken, F0, 8)
    swapped = time.copy()
    swapped[[1500, 1501]] = swapped[[1501, 1500]]
    with pytest.raises(ValueError):
        envelope_change_pct(swapped, signal, F0, 8)
    with pytest.raises(ValueError):
        envelope_change_pct(time, signal[:-1], F0, 8)
    with pytest.raises(ValueError):
        envelope_change_pct(time, np.zeros_like(time), F0, 8)


def test_envelope_of_a_wave_file_with_a_repeated_time():
    time, out, *_ = read_table(CASES / "wave_repeated_time.txt", 5)
    with pytest.raises(ValueError):
        envelope_change_pct(time, out, F0, 2)


# CODE HELD BY THE LATCH

def test_latch_code_reads_bit_zero_first():
    high, low = np.full(50, 1.31), np.full(50, 0.004)
    assert latch_code([low, high, low, high], 1.32) == 0b1010
    assert latch_code([high, low, high, low], 1.32) == 0b0101
    assert latch_code([low, low, low, low], 1.08) == 0
    assert latch_code([high, high, high, high], 1.32) == 15


def test_latch_code_refuses_a_bit_off_its_rail():
    high, low = np.full(50, 1.2), np.full(50, 0.0)
    middle = np.full(50, 0.6)
    toggling = np.concatenate((np.full(25, 0.0), np.full(25, 1.2)))
    for bad in (middle, toggling):
        with pytest.raises(ValueError):
            latch_code([low, bad, high, low], 1.2)
    with pytest.raises(ValueError):
        latch_code([low, np.full(50, 0.3), high, low], 1.2)
    with pytest.raises(ValueError):
        latch_code([low, np.full(50, 0.9), high, low], 1.2)


@pytest.mark.parametrize("levels", [[], [np.array([])], [np.array([0.0, np.nan])]])
def test_latch_code_refuses_missing_levels(levels):
    with pytest.raises(ValueError):
        latch_code(levels, 1.2)


# PEAK AND GAIN

def parabola_sweep(f_peak, value, start=3e6, stop=5e6, points=21):
    freq = np.geomspace(start, stop, points)
    return freq, value - 40 * (np.log10(freq) - math.log10(f_peak)) ** 2


@pytest.mark.parametrize("f_peak", [3.217e6, 4.137e6, 4.861e6])
def test_peak_off_grid(f_peak):
    freq, magnitude = parabola_sweep(f_peak, 1.5)
    f_found, value = peak(freq, magnitude)
    assert f_found == pytest.approx(f_peak, rel=1e-9)
    assert value == pytest.approx(1.5, abs=1e-9)


def test_peak_picks_highest_of_two():
    freq = np.geomspace(1e6, 16e6, 41)
    log_f = np.log10(freq)
    low = -3 - 100 * (log_f - math.log10(2.1e6)) ** 2
    high = 2 - 100 * (log_f - math.log10(7.3e6)) ** 2
    for first, second, expected in ((low, high, 7.3e6), (high - 5, low + 5, 2.1e6)):
        f_found, _ = peak(freq, np.maximum(first, second))
        assert f_found == pytest.approx(expected, rel=2e-2)


def test_peak_not_bracketed():
    freq, magnitude = parabola_sweep(2.5e6, 0.0)
    with pytest.raises(ValueError):
        peak(freq, magnitude)
    freq, magnitude = parabola_sweep(5.5e6, 0.0)
    with pytest.raises(ValueError):
        peak(freq, magnitude)


@pytest.mark.parametrize("freq, magnitude", [
    ([], []),
    ([1e6, 2e6, 3e6], [0.0, math.nan, 0.0]),
    ([1e6, 2e6, 3e6], [0.0, 1.0]),
    ([1e6, 3e6, 2e6], [0.0, 1.0, 0.0]),
])
def test_peak_bad_input(freq, magnitude):
    with pytest.raises(ValueError):
        peak(freq, magnitude)


def test_gain_at_interpolates_in_log_frequency():
    freq = [1e6, 10e6, 100e6]
    magnitude = [0.0, -20.0, -60.0]
    assert gain_at(freq, magnitude, 2e6) == pytest.approx(-20 * math.log10(2), abs=1e-9)
    assert gain_at(freq, magnitude, 20e6) == pytest.approx(-20 - 40 * math.log10(2), abs=1e-9)
    assert gain_at(freq, magnitude, 100e6) == pytest.approx(-60.0)
    assert gain_at(freq, magnitude, 1e6) == pytest.approx(0.0)


def test_gain_at_outside_sweep():
    freq = [1e6, 10e6, 100e6]
    magnitude = [0.0, -20.0, -60.0]
    with pytest.raises(ValueError):
        gain_at(freq, magnitude, 0.99e6)
    with pytest.raises(ValueError):
        gain_at(freq, magnitude, 101e6)
    with pytest.raises(ValueError):
        gain_at(freq, [0.0, math.nan, -60.0], 2e6)


# TUNING CODES

def test_nearest_code_both_orders():
    rising = {0: 3.0e6, 1: 3.5e6, 2: 4.25e6, 3: 5.0e6}
    assert nearest_code(rising, 4e6) == 2
    falling = {0: 5.0e6, 1: 4.25e6, 2: 3.5e6, 3: 3.0e6}
    assert nearest_code(falling, 4e6) == 1
    assert nearest_code(rising, 3.6e6) == 1
    assert nearest_code(falling, 3.6e6) == 2


def test_nearest_code_tie_goes_low():
    assert nearest_code({5: 3.5e6, 6: 4.5e6}, 4e6) == 5
    assert nearest_code({6: 3.5e6, 5: 4.5e6}, 4e6) == 5


def test_nearest_code_bad_input():
    with pytest.raises(ValueError):
        nearest_code({}, 4e6)
    with pytest.raises(ValueError):
        nearest_code({0: 3.9e6, 1: math.nan}, 4e6)


# Nominal (codes 7 and 8) is 100. The largest step is 8 between codes 12 and 13,
# the largest step over its lower code is 6 / 68 between codes 0 and 1.
GM_CODES = [68, 74, 78, 82, 86, 90, 94, 98, 102, 106, 110, 114, 118, 126, 130, 134]


def test_largest_step():
    of_nominal, of_lower = largest_step(GM_CODES)
    assert of_nominal == pytest.approx(8.0)
    assert of_lower == pytest.approx(100 * 6 / 68)


def test_largest_step_reversed():
    of_nominal, of_lower = largest_step(GM_CODES[::-1])
    assert of_nominal == pytest.approx(8.0)
    assert of_lower == pytest.approx(100 * 6 / 74)


def test_range():
    assert range_pct(GM_CODES) == pytest.approx((-32.0, 34.0))
    assert range_pct(GM_CODES[::-1]) == pytest.approx((34.0, -32.0))


@pytest.mark.parametrize("values", [GM_CODES[:-1], GM_CODES[:-1] + [math.nan], [0.0] * 16])
def test_codes_bad_input(values):
    with pytest.raises(ValueError):
        largest_step(values)
    with pytest.raises(ValueError):
        range_pct(values)


# THIRD-HARMONIC REJECTION

def test_h3_rejection_of_an_ideal_square_into_a_pure_sine():
    square = [4 / math.pi, 0.0, 4 / (3 * math.pi)]
    sine = [0.15, 0.0, 0.15 / 100]
    assert h3_rejection_db(square, sine) == pytest.approx(40 - 20 * math.log10(3), abs=1e-9)


def test_h3_rejection_sign_follows_the_order():
    cleaner = [1.0, 0.0, 0.01]
    dirtier = [1.0, 0.0, 0.1]
    assert h3_rejection_db(dirtier, cleaner) == pytest.approx(20.0, abs=1e-9)
    assert h3_rejection_db(cleaner, dirtier) == pytest.approx(-20.0, abs=1e-9)


@pytest.mark.parametrize("source, output", [([1.0, 0.0], [1.0, 0.0, 0.1]), ([1.0, 0.0, 0.0], [1.0, 0.0, 0.1]),
                                            ([1.0, 0.0, float("nan")], [1.0, 0.0, 0.1])])
def test_h3_rejection_refuses_short_or_empty_spectra(source, output):
    with pytest.raises(ValueError):
        h3_rejection_db(source, output)


# END ROOM OF THE TRIM

def test_end_room_takes_the_nearer_end():
    assert end_room_pct({0: 3.9e6, 1: 4.0e6, 15: 4.5e6}, 4.0e6) == pytest.approx(2.5, abs=1e-9)
    assert end_room_pct({0: 3.5e6, 15: 4.1e6}, 4.0e6) == pytest.approx(2.5, abs=1e-9)


def test_end_room_is_negative_outside_the_range():
    assert end_room_pct({0: 4.2e6, 15: 5.0e6}, 4.0e6) == pytest.approx(-5.0, abs=1e-9)


@pytest.mark.parametrize("peaks", [{}, {0: 4.5e6, 15: 3.5e6}, {0: float("nan"), 15: 4.5e6}])
def test_end_room_refuses_bad_sweeps(peaks):
    with pytest.raises(ValueError):
        end_room_pct(peaks, 4.0e6)
