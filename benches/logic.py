import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_latch.sv"
SDC = ROOT / "logic" / "trim_latch.sdc"
# figure, testbench, top module, whether it takes the SDC's timing
BENCHES = [
    ("failures", ROOT / "logic" / "trim_latch_tb.sv", "trim_latch_tb", True),
    ("reset_x", ROOT / "logic" / "trim_latch_reset_tb.sv", "trim_latch_reset_tb", False),
]
TIMEOUT_S = 120
# Icarus reports unsupported constructs as "sorry" and may still exit 0
TOOL_ERRORS = re.compile(r"(?im)^.*\b(error|sorry|fatal|internal error)\b.*$")


class LogicError(Exception):
    pass


# SDC TIMING

def whole_ns(text, what):
    try:
        value = float(text)
    except ValueError:
        raise LogicError(f"{what} '{text}' in the SDC is not a number") from None
    if value != int(value) or value < 0:
        raise LogicError(f"{what} of {text} ns is not a whole number of ns")
    return int(value)


def sdc_timing(text):
    """Period, high time and latest input delay after the falling edge of trim_load, from the SDC."""
    clocks = re.findall(r"(?m)^\s*create_clock\s+(.*\[get_ports\s+trim_load\]).*$", text)
    if len(clocks) != 1:
        raise LogicError(f"expected one create_clock on trim_load in the SDC, found {len(clocks)}")
    period = re.search(r"-period\s+(\S+)", clocks[0])
    waveform = re.search(r"-waveform\s+\{\s*0\s+(\S+)\s*\}", clocks[0])
    if not period or not waveform:
        raise LogicError(f"create_clock on trim_load needs -period and -waveform {{0 HIGH}}: {clocks[0]}")

    delays = re.findall(r"(?m)^\s*set_input_delay\s+-clock\s+trim_load\s+-clock_fall\s+-max\s+(\S+)\s+\S+", text)
    if len(delays) != 1:
        raise LogicError("expected one set_input_delay -clock trim_load -clock_fall -max in the SDC, "
                         f"found {len(delays)}")

    timing = {
        "PERIOD_NS": whole_ns(period.group(1), "period"),
        "PULSE_NS": whole_ns(waveform.group(1), "high time"),
        "INPUT_DELAY_NS": whole_ns(delays[0], "input delay"),
    }
    if not 0 < timing["PULSE_NS"] < timing["PERIOD_NS"] - timing["INPUT_DELAY_NS"]:
        raise LogicError(f"SDC timing out of order: {timing}")
    return timing


# ICARUS

def count(log, name):
    """The number after "NAME = " in a testbench log, which must hold exactly one such line."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\d+)\s*$", log)
    if len(found) != 1:
        raise LogicError(f"expected one line '{name} = N' in the simulation log, found {len(found)}")
    return int(found[0])


def checked(log, name):
    """The figure NAME of a log that also ran a non-zero number of checks."""
    if count(log, "checks") == 0:
        raise LogicError("the testbench ran no checks")
    return count(log, name)


def tool(command, log_path, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} timed out after {TIMEOUT_S} s") from None
    text = done.stdout + done.stderr
    Path(log_path).write_text(text)
    return done.returncode, text


def simulate(bench, top, timing, folder):
    stem = bench.stem
    binary = folder / f"{stem}.vvp"
    binary.unlink(missing_ok=True)
    parameters = [f"-P{top}.{key}={value}" for key, value in timing.items()]
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, *parameters,
               "-o", str(binary), str(bench), str(RTL)]
    status, text = tool(command, folder / f"{stem}.iverilog.log", folder)
    found = TOOL_ERRORS.search(text)
    if status != 0 or found or not binary.is_file():
        reason = found.group(0).strip() if found else f"exit code {status}"
        raise LogicError(f"iverilog failed on {bench.name}: {reason}")

    status, text = tool(["vvp", "-n", str(binary)], folder / f"{stem}.vvp.log", folder)
    if status != 0:
        raise LogicError(f"vvp failed on {bench.name} (exit {status}): {text.strip()[-500:]}")
    if not re.search(r"\$finish called", text):
        raise LogicError(f"{bench.name} did not reach its $finish")
    return text


def run(folder):
    for path in (RTL, SDC, *(bench for _, bench, _, _ in BENCHES)):
        if not path.is_file():
            raise LogicError(f"missing {path}")
    timing = sdc_timing(SDC.read_text())
    figures = {}
    for name, bench, top, timed in BENCHES:
        log = simulate(bench, top, timing if timed else {}, folder)
        for line in log.splitlines():
            if line.startswith(("FAIL", "UNKNOWN")):
                print(line, file=sys.stderr)
        figures[name] = checked(log, name)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = run(folder)
    except LogicError as error:
        print(f"logic bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
