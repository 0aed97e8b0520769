#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SYNTH_SCRIPT = ROOT / "logic" / "synth.tcl"
DEFAULT_RTL = ROOT / "rtl" / "trim_latch.sv"
TOP = "trim_latch"
SUPPLY_NETS = {"VDD": "vdd", "VSS": "vss"}
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(Exception):
    pass


def kit_spice_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT_SPICE
    if not path.is_file():
        raise NetlistError(f"standard-cell SPICE not found: {path}")
    return path


def read_kit_subckts(path):
    subckts = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            subckts[fields[1]] = fields[2:]
    if not subckts:
        raise NetlistError(f"no .subckt found in {path}")
    return subckts


def run_yosys(stage, source, target, log):
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["yosys", "-q", "-l", str(log), "-c", str(SYNTH_SCRIPT),
               "--", stage, str(source), str(target)]
    try:
        result = subprocess.run(command, env=environment, capture_output=True,
                                text=True, timeout=300)
    except FileNotFoundError:
        raise NetlistError("yosys is not on PATH")
    except subprocess.TimeoutExpired:
        raise NetlistError(f"yosys {stage} timed out, see {log}")
    if result.returncode != 0 or not Path(target).is_file():
        text = Path(log).read_text(errors="replace") if Path(log).is_file() else result.stderr
        errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
        raise NetlistError(f"yosys {stage} failed (exit {result.returncode}), see {log}\n"
                           + "\n".join(errors[:10]))


def parameter_value(value):
    return value if isinstance(value, int) else int(value, 2)


def fold_latch_resets(module):
    # read_slang builds a latch with reset as a plain $dlatch whose EN and D
    # are forced by reset muxes. Mapped that way the reset release races the
    # closing gate, so the reset is moved back onto an $adlatch (RESET_B).
    cells = module["cells"]
    mux_outputs = {}
    for cell in cells.values():
        if cell["type"] == "$mux":
            for index, bit in enumerate(cell["connections"]["Y"]):
                mux_outputs[bit] = (cell, index)

    folded = 0
    for name, cell in list(cells.items()):
        if cell["type"] != "$dlatch":
            continue
        connections = cell["connections"]
        active = "1" if parameter_value(cell["parameters"]["EN_POLARITY"]) else "0"

        enable_mux = mux_outputs.get(connections["EN"][0])
        if enable_mux is None:
            continue
        mux, index = enable_mux
        select = mux["connections"]["S"][0]
        low_input = mux["connections"]["A"][index]
        high_input = mux["connections"]["B"][index]
        if low_input == active:
            reset_level, enable = 0, high_input
        elif high_input == active:
            reset_level, enable = 1, low_input
        else:
            continue

        data, reset_value = [], []
        for bit in connections["D"]:
            data_mux = mux_outputs.get(bit)
            if data_mux is None or data_mux[0]["connections"]["S"][0] != select:
                break
            mux, index = data_mux
            inputs = (mux["connections"]["A"][index], mux["connections"]["B"][index])
            if inputs[reset_level] not in ("0", "1"):
                break
            reset_value.append(inputs[reset_level])
            data.append(inputs[1 - reset_level])
        else:
            width = len(data)
            cells[name] = {
                "hide_name": cell.get("hide_name", 1),
                "type": "$adlatch",
                "parameters": {
                    "WIDTH": width,
                    "EN_POLARITY": parameter_value(cell["parameters"]["EN_POLARITY"]),
                    "ARST_POLARITY": reset_level,
                    "ARST_VALUE": "".join(reversed(reset_value)),
                },
                "attributes": cell.get("attributes", {}),
                "port_directions": {"EN": "input", "ARST": "input", "D": "input",
                                    "Q": "output"},
                "connections": {"EN": [enable], "ARST": [select], "D": data,
                                "Q": connections["Q"]},
            }
            folded += 1
    return folded


def net_names(module):
    names = {}
    for port, description in module["ports"].items():
        if len(description["bits"]) != 1:
            raise NetlistError(f"port {port} is a bus, only scalar ports are supported")
        bit = description["bits"][0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {port} is tied to constant {bit}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} are the same net")
        names[bit] = port
    return names


def spice_lines(module, subckts, source):
    names = net_names(module)
    ports = list(module["ports"])
    lines = [
        f"* {TOP} mapped to sg13g2_stdcell (typical Liberty) from {source}",
        f".subckt {TOP} {' '.join(ports)} {' '.join(SUPPLY_NETS.values())}",
    ]
    driven = set()
    for number, (cell_name, cell) in enumerate(module["cells"].items()):
        cell_type = cell["type"]
        if cell_type not in subckts:
            raise NetlistError(f"unmapped cell {cell_name} of type {cell_type}")
        instance = f"xu{number}"
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        unknown = set(connections) - set(subckts[cell_type])
        if unknown:
            raise NetlistError(f"{cell_type} has no pin {', '.join(sorted(unknown))}")

        nets = []
        for pin in subckts[cell_type]:
            if pin in SUPPLY_NETS:
                nets.append(SUPPLY_NETS[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                if directions.get(pin) != "output":
                    raise NetlistError(f"input {pin} of {cell_name} ({cell_type}) is open")
                nets.append(f"{instance}_{pin.lower()}_open")
                continue
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"pin {pin} of {cell_name} ({cell_type}) is tied to {bit}")
            if directions.get(pin) == "output":
                driven.add(bit)
            nets.append(names.get(bit, f"n{bit}"))
        lines.append(f"{instance} {' '.join(nets)} {cell_type}")

    for port, description in module["ports"].items():
        if description["direction"] == "output" and description["bits"][0] not in driven:
            raise NetlistError(f"output {port} is not driven by a cell")
    lines.append(f".ends {TOP}")
    return lines


def build(target, rtl):
    target = Path(target)
    rtl = Path(rtl).resolve()
    target.unlink(missing_ok=True)
    subckts = read_kit_subckts(kit_spice_path())
    if not rtl.is_file():
        raise NetlistError(f"RTL not found: {rtl}")
    target.parent.mkdir(parents=True, exist_ok=True)
    logs = {stage: target.parent / f"{target.stem}.{stage}.log" for stage in ("elaborate", "map")}

    with tempfile.TemporaryDirectory(prefix="trim_latch_") as work:
        elaborated = Path(work) / "elaborated.json"
        folded = Path(work) / "folded.json"
        mapped = Path(work) / "mapped.json"

        run_yosys("elaborate", rtl, elaborated, logs["elaborate"])
        design = json.loads(elaborated.read_text())
        if TOP not in design["modules"]:
            raise NetlistError(f"module {TOP} missing after elaboration")
        count = fold_latch_resets(design["modules"][TOP])
        folded.write_text(json.dumps(design))

        run_yosys("map", folded, mapped, logs["map"])
        module = json.loads(mapped.read_text())["modules"][TOP]

    source = rtl.relative_to(ROOT) if rtl.is_relative_to(ROOT) else rtl
    lines = spice_lines(module, subckts, source)
    partial = target.with_name(target.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(target)
    return count, len(module["cells"])


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Synthesise trim_latch to sg13g2_stdcell and write a SPICE subcircuit.")
    parser.add_argument("output", help="SPICE file to write, e.g. build/trim_latch.spice")
    parser.add_argument("--rtl", default=str(DEFAULT_RTL), help="SystemVerilog source")
    arguments = parser.parse_args(argv)
    try:
        folded, cells = build(arguments.output, arguments.rtl)
    except NetlistError as error:
        print(f"netlist.py: error: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.output}: {cells} cells, {folded} latch resets on RESET_B")
    return 0


if __name__ == "__main__":
    sys.exit(main())
