import os
import shutil
from pathlib import Path

import pytest

from benches import flow, logic

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# LOGIC BENCH LOGS

def test_counts_of_a_clean_run():
    text = case("logic_bench_pass.log")
    assert logic.checked(text, "failures") == 0


def test_counts_of_a_failing_run():
    assert logic.checked(case("logic_bench_failing.log"), "failures") == 2


@pytest.mark.parametrize("name", ["logic_bench_no_count.log", "logic_bench_two_counts.log"])
def test_count_line_missing_or_repeated_raises(name):
    with pytest.raises(logic.LogicError, match="expected one line 'failures = N'"):
        logic.checked(case(name), "failures")


def test_run_without_checks_raises():
    with pytest.raises(logic.LogicError, match="no checks"):
        logic.checked(case("logic_bench_no_checks.log"), "failures")


# SDC TIMING

def test_timing_from_the_project_sdc():
    timing = logic.sdc_timing(logic.SDC.read_text())
    assert timing == {"PERIOD_NS": 50, "PULSE_NS": 25, "INPUT_DELAY_NS": 10}


def test_sdc_without_falling_edge_inputs_raises():
    with pytest.raises(logic.LogicError, match="-clock_fall"):
        logic.sdc_timing(case("logic_sdc_rising_edge.sdc"))


def test_period_from_a_variable_raises():
    with pytest.raises(logic.LogicError, match="not a number"):
        logic.sdc_timing(case("logic_sdc_variable.sdc"))


def test_fractional_pulse_raises():
    with pytest.raises(logic.LogicError, match="whole number"):
        logic.sdc_timing(case("logic_sdc_fractional.sdc"))


# ICARUS RUNS

def require_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def test_clean_rtl_passes(tmp_path):
    require_icarus()
    assert logic.run(tmp_path) == {"failures": 0, "reset_x": 0}


def test_partial_reset_counts_unknown_outputs(tmp_path, monkeypatch):
    require_icarus()
    monkeypatch.setattr(logic, "RTL", CASES / "logic_partial_reset.sv")
    figures = logic.run(tmp_path)
    assert figures["reset_x"] > 0
    assert figures["failures"] > 0


def test_missing_icarus_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "iverilog is not on PATH" in captured.err
    assert "failures" not in captured.out


def test_crashing_simulator_fails(tmp_path, monkeypatch, capsys):
    require_icarus()
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "iverilog").symlink_to(shutil.which("iverilog"))
    fake = tools / "vvp"
    fake.write_text("#!/bin/sh\necho 'failures = 0'\nexit 139\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "vvp failed" in captured.err
    assert captured.out == ""


# FLOW SUMMARY

def test_flow_figures():
    result = flow.figures(flow.parse_summary(case("flow_summary_pass.txt")))
    assert result["setup_slack_ns"] == pytest.approx(14.8423)
    assert result["hold_slack_ns"] == pytest.approx(0.3330)
    assert result["violations"] == 0
    assert result["chip_density_violations"] == 14


def test_flow_figures_take_the_worst_corner_and_add_violations():
    result = flow.figures(flow.parse_summary(case("flow_summary_failing.txt")))
    assert result["hold_slack_ns"] == pytest.approx(-0.125)
    assert result["violations"] == 5


@pytest.mark.parametrize("name, message", [
    ("flow_summary_missing_hold.txt", "missing from the flow summary: hold_slack_ns fast"),
    ("flow_summary_unparsed.txt", "unparsed line"),
    ("flow_summary_repeated.txt", "appears twice"),
    ("flow_summary_wrong_corner.txt", "unparsed line"),
    ("empty.txt", "missing from the flow summary"),
])
def test_bad_flow_summary_raises(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_summary(case(name))


def test_unconstrained_paths_raise():
    values = flow.parse_summary(case("flow_summary_unconstrained.txt"))
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.figures(values)


def test_failing_flow_script_raises(tmp_path, monkeypatch):
    script = tmp_path / "flow.sh"
    script.write_text("cat " + str(CASES / "flow_summary_pass.txt") + "\nexit 2\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    with pytest.raises(flow.FlowError, match="exit 2"):
        flow.run(tmp_path / "work")


def test_flow_script_summary_is_parsed(tmp_path, monkeypatch):
    script = tmp_path / "flow.sh"
    script.write_text("cat " + str(CASES / "flow_summary_pass.txt") + "\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    assert flow.run(tmp_path / "work")["violations"] == 0
