import numpy as np
import pytest

from benches import startup

RAMP = 0.1e-6


def exponential(tau, overshoot=0.0, stop=20e-6, points=4001):
    """A current that rises from zero after the ramp to 10 uA with time constant tau, with an
    overshoot term of the same decay."""
    time = np.linspace(0, stop, points)
    after = np.clip(time - RAMP, 0, None)
    current = 10e-6 * (1 - np.exp(-after / tau) + overshoot * np.exp(-after / tau))
    return time, current


def write_table(path, time, *vectors):
    rows = np.column_stack([column for vector in vectors for column in (time, vector)])
    np.savetxt(path, rows)


def test_exponential_settles_at_its_known_time():
    tau = 1e-6
    time, current = exponential(tau)
    settled = startup.settle_after(time, current, 10e-6, RAMP)
    assert settled == pytest.approx(tau * np.log(50), rel=1e-3)


def test_overshoot_from_above_is_timed_by_its_decay():
    # 1 + 1.5 exp(-t/tau) leaves the band at 2 % once 1.5 exp(-t/tau) = 0.02
    tau = 0.5e-6
    time, current = exponential(tau, overshoot=2.5)
    settled = startup.settle_after(time, current, 10e-6, RAMP)
    assert settled == pytest.approx(tau * np.log(1.5 / 0.02), rel=1e-3)


def test_a_slower_approach_reads_longer():
    fast = startup.settle_after(*exponential(0.5e-6), 10e-6, RAMP)
    slow = startup.settle_after(*exponential(2e-6), 10e-6, RAMP)
    assert slow == pytest.approx(4 * fast, rel=1e-3)


def test_current_inside_the_band_before_the_ramp_ends_reads_zero():
    time = np.linspace(0, 20e-6, 401)
    current = np.full_like(time, 10.1e-6)
    current[:3] = 0
    assert startup.settle_after(time, current, 10e-6, 1e-6) == 0


def test_record_ending_outside_the_band_is_unsettled():
    time, current = exponential(1e-6, stop=3e-6)
    assert startup.settle_after(time, current, 10e-6, RAMP) is None


@pytest.mark.parametrize("final, ramp_end", [(0.0, RAMP), (-10e-6, RAMP), (np.nan, RAMP), (10e-6, 25e-6),
                                             (10e-6, -1e-6)])
def test_bad_final_or_ramp_is_refused(final, ramp_end):
    time, current = exponential(1e-6)
    with pytest.raises(ValueError):
        startup.settle_after(time, current, final, ramp_end)


def test_garbled_record_is_refused():
    time, current = exponential(1e-6)
    current[10] = np.nan
    with pytest.raises(ValueError):
        startup.settle_after(time, current, 10e-6, RAMP)
    with pytest.raises(ValueError):
        startup.settle_after(time[::-1], current, 10e-6, RAMP)


def report_figure(tmp_path, capsys, time, bias, live):
    write_table(tmp_path / startup.RESULTS, time, bias, live)
    startup.report(tmp_path, RAMP * 1e6)
    printed = capsys.readouterr().out
    lines = [line for line in printed.splitlines() if line.startswith("settle_us = ")]
    assert len(lines) == 1, printed
    return float(lines[0].split("=")[1])


def test_report_prints_the_settling_time(tmp_path, capsys):
    tau = 1e-6
    time, bias = exponential(tau)
    settle = report_figure(tmp_path, capsys, time, bias, np.full_like(time, 10e-6))
    assert settle == pytest.approx(1e6 * tau * np.log(50), rel=1e-3)


def test_dead_live_point_reads_as_not_started(tmp_path, capsys):
    time = np.linspace(0, 20e-6, 401)
    leakage = np.full_like(time, 1e-9)
    assert report_figure(tmp_path, capsys, time, leakage, leakage) == startup.NOT_STARTED_US


def test_bias_that_never_arrives_reads_as_not_started(tmp_path, capsys):
    time, bias = exponential(30e-6)
    assert report_figure(tmp_path, capsys, time, bias, np.full_like(time, 10e-6)) == startup.NOT_STARTED_US


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        startup.report(tmp_path, 0.1)


def test_deck_holds_the_code_on_the_pins_and_the_live_copy():
    class Corner:
        header = "header.spice"
        netlist = "cells.spice"

    deck = startup.transient(Corner(), 0.1, 0b0110)
    assert "R0 0 code0 1k" in deck and "R1 vddd code1 1k" in deck
    assert "R2 vddd code2 1k" in deck and "R3 0 code3 1k" in deck
    assert "XL vbn_live vbp_live vbpc_live vcm_live 0 vlive_d vlive_d 0 vlive 0 bias" in deck
    with pytest.raises(ValueError):
        startup.transient(Corner(), 0.1, 16)


def test_deck_takes_the_top_level_wire_loads():
    loads = startup.top_wire_loads().splitlines()
    assert len(loads) == 6 and all(line.split()[2] == "0" for line in loads)
    assert {line.split()[1] for line in loads} == {"xp", "xn", "vcm", "vbn", "vbp", "vbpc"}
