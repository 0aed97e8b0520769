import math

import numpy as np
import pytest

from benches.powerup import period_amplitudes, settle_time

F0 = 4e6
PERIOD = 1 / F0


def uneven_time(stop, points, seed):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, points - 1)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


def rising_sine(time, amplitude, onset, tau):
    envelope = np.where(time > onset, amplitude * (1 - np.exp(-(time - onset) / tau)), 0.0)
    return envelope * np.sin(2 * np.pi * F0 * time + 0.7) + 0.3


# PERIOD AMPLITUDES

def test_steady_sine_reads_its_amplitude_every_period():
    time = uneven_time(5e-6, 20000, 1)
    signal = 0.15 * np.sin(2 * np.pi * F0 * time + 1.1) + 0.02 * np.sin(6 * np.pi * F0 * time) - 0.4
    starts, amplitudes = period_amplitudes(time, signal, F0)
    assert len(starts) == 20
    assert starts[1] - starts[0] == pytest.approx(PERIOD)
    assert np.allclose(amplitudes, 0.15, rtol=1e-3)


def test_bad_records_fail():
    time = np.linspace(0, 2e-6, 1000)
    with pytest.raises(ValueError):
        period_amplitudes(time, np.full(999, 1.0), F0)
    signal = np.sin(2 * np.pi * F0 * time)
    signal[5] = np.nan
    with pytest.raises(ValueError):
        period_amplitudes(time, signal, F0)
    with pytest.raises(ValueError):
        period_amplitudes(time[::-1], np.sin(time), F0)
    with pytest.raises(ValueError):
        period_amplitudes(time[:20], np.sin(time[:20]), F0)


# SETTLING

@pytest.mark.parametrize("tau", [0.4e-6, 1e-6])
def test_exponential_rise_settles_at_three_time_constants(tau):
    time = uneven_time(20e-6, 120000, 2)
    starts, amplitudes = period_amplitudes(time, rising_sine(time, 0.15, 6e-6, tau), F0)
    settled, final = settle_time(starts, amplitudes)
    assert final == pytest.approx(0.15, rel=1e-3)
    # within 5 % from onset + 3 tau, at period resolution
    assert settled == pytest.approx(6e-6 + 3 * tau, abs=1.5 * PERIOD)


def test_late_dip_sets_the_time():
    starts = np.arange(40) * PERIOD
    amplitudes = np.full(40, 0.15)
    amplitudes[:5] = 0.01
    amplitudes[20] = 0.13
    settled, _ = settle_time(starts, amplitudes)
    assert settled == pytest.approx(starts[21])


def test_record_still_moving_is_not_settled():
    time = uneven_time(10e-6, 60000, 3)
    starts, amplitudes = period_amplitudes(time, rising_sine(time, 0.15, 5e-6, 5e-6), F0)
    settled, _ = settle_time(starts, amplitudes)
    assert settled is None


def test_dead_output_is_not_settled():
    settled, final = settle_time(np.arange(10) * PERIOD, np.zeros(10))
    assert settled is None and final == 0


def test_short_or_garbled_periods_fail():
    with pytest.raises(ValueError):
        settle_time(np.arange(4) * PERIOD, np.full(4, 0.1))
    amplitudes = np.full(10, 0.1)
    amplitudes[3] = math.inf
    with pytest.raises(ValueError):
        settle_time(np.arange(10) * PERIOD, amplitudes)
