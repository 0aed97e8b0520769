import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "logic" / "flow.sh"
TIMEOUT_S = 12 * 60
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
COUNTS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations",
          "check_setup_lines", "route_violations", "antenna_nets", "drc_violations",
          "chip_density_violations")
SLACK_LINE = re.compile(r"^(\w+) (\w+) (-?\d+(?:\.\d+)?)$")
COUNT_LINE = re.compile(r"^(\w+) (-?\d+)$")


class FlowError(Exception):
    pass


# SUMMARY OF FLOW.SH

def parse_summary(text):
    """Every line of the summary, as {(name, corner): value}; any other line is an error."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        slack = SLACK_LINE.match(line)
        count = COUNT_LINE.match(line)
        if slack and slack.group(1) in SLACKS and slack.group(2) in CORNERS:
            key, value = (slack.group(1), slack.group(2)), float(slack.group(3))
        elif count and count.group(1) in COUNTS:
            key, value = (count.group(1), None), int(count.group(2))
        else:
            raise FlowError(f"unparsed line in the flow summary: {line!r}")
        if key in values:
            raise FlowError(f"{' '.join(filter(None, key))} appears twice in the flow summary")
        values[key] = value

    expected = [(name, corner) for name in SLACKS for corner in CORNERS]
    expected += [(name, None) for name in COUNTS]
    missing = [" ".join(filter(None, key)) for key in expected if key not in values]
    if missing:
        raise FlowError(f"missing from the flow summary: {', '.join(missing)}")
    negative = [name for name in COUNTS if values[(name, None)] < 0]
    if negative:
        raise FlowError(f"negative count in the flow summary: {', '.join(negative)}")
    return values


def figures(values):
    """The figures the bench prints, in order."""
    if values[("check_setup_lines", None)]:
        raise FlowError("check_setup reports unclocked or unconstrained paths, so the slack is incomplete")
    result = {}
    for name in SLACKS:
        result[name] = min(values[(name, corner)] for corner in CORNERS)
    result["violations"] = sum(values[(name, None)] for name in
                               ("route_violations", "antenna_nets", "drc_violations"))
    for name in SLACKS:
        for corner in CORNERS:
            result[name.replace("_ns", f"_{corner}_ns")] = values[(name, corner)]
    result["electrical_violations"] = sum(values[(name, None)] for name in
                                          ("max_slew_violations", "max_capacitance_violations",
                                           "max_fanout_violations"))
    # global density is the chip's, met by its fill, and is printed for the record
    result["chip_density_violations"] = values[("chip_density_violations", None)]
    return result


# RUN

def run(work):
    if not SCRIPT.is_file():
        raise FlowError(f"missing {SCRIPT}")
    try:
        done = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"flow.sh timed out after {TIMEOUT_S} s") from None
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise FlowError(f"flow.sh failed (exit {done.returncode})")
    return figures(parse_summary(done.stdout))


def main():
    work = ROOT / "build" / "flow"
    try:
        result = run(work)
    except FlowError as error:
        print(f"flow bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
