import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST_SCRIPT = ROOT / "logic" / "netlist.py"
PORTS = "rst_n trim_load d0 d1 d2 d3 q0 q1 q2 q3 vdd vss"
VDD = 1.2
EDGE = 0.2e-9
STOP = 100e-9
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# STIMULUS
# (time in ns, level) steps, codes written q3 q2 q1 q0
RESET_STEPS = [(0, 0), (20, 1), (70, 0), (85, 1)]
LOAD_STEPS = [(0, 0), (10, 1), (50, 0)]
CODE_STEPS = [(0, "0101"), (30, "1010"), (40, "0101"), (55, "1010"), (80, "0111")]

# EXPECTED OUTPUT
CHECKS = [
    (8, "1000"),   # reset, gate closed
    (18, "1000"),  # reset dominant over an open gate
    (28, "0101"),
    (38, "1010"),
    (48, "0101"),
    (53, "0101"),  # gate closed, code unchanged
    (65, "0101"),  # gate closed, code changed at 55 ns
    (78, "1000"),  # reset again
    (95, "1000"),  # reset released while the gate is closed
]


def load_netlist_module():
    spec = importlib.util.spec_from_file_location("trim_latch_netlist", NETLIST_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        pytest.fail("PDK_ROOT does not point at a folder holding ihp-sg13g2")
    return Path(root)


def build_netlist(folder, rtl=None):
    command = [sys.executable, str(NETLIST_SCRIPT), str(folder / "trim_latch.spice")]
    if rtl is not None:
        command += ["--rtl", str(rtl)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def pwl(steps):
    points = [(0.0, VDD * steps[0][1])]
    for (time, value), (_, previous) in zip(steps[1:], steps):
        points.append((time * 1e-9, VDD * previous))
        points.append((time * 1e-9 + EDGE, VDD * value))
    return "pwl(" + " ".join(f"{time:.4g} {value:.4g}" for time, value in points) + ")"


def bit_steps(position):
    return [(time, int(code[3 - position])) for time, code in CODE_STEPS]


def write_deck(folder, netlist, root):
    models = root / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    cells = root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    osdi = root / "ihp-sg13g2/libs.tech/ngspice/osdi"
    for name in OSDI_MODELS:
        if not (osdi / name).is_file():
            pytest.fail(f"missing OSDI model {osdi / name}")
    (folder / ".spiceinit").write_text(
        "".join(f"osdi {osdi / name}\n" for name in OSDI_MODELS))

    sources = [f"vrst rst_n 0 {pwl(RESET_STEPS)}", f"vload trim_load 0 {pwl(LOAD_STEPS)}"]
    sources += [f"vd{bit} d{bit} 0 {pwl(bit_steps(bit))}" for bit in range(4)]
    loads = [f"cq{bit} q{bit} 0 5f" for bit in range(4)]
    deck = [
        "trim_latch gate-level transient",
        f".lib {models} mos_tt",
        f".include {cells}",
        f".include {netlist}",
        "",
        f"vdd vdd 0 {VDD}",
        "vss vss 0 0",
        *sources,
        f"xdut {PORTS} trim_latch",
        *loads,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 50p {STOP:.4g}",
        "wrdata trim_latch_q.txt v(q0) v(q1) v(q2) v(q3)",
        ".endc",
        ".end",
    ]
    path = folder / "trim_latch_tran.cir"
    path.write_text("\n".join(deck) + "\n")
    return path


def read_waveforms(path):
    if not path.is_file():
        pytest.fail(f"ngspice wrote no {path.name}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header != ["time", "v(q0)", "v(q1)", "v(q2)", "v(q3)"]:
        pytest.fail(f"unexpected wrdata header {header}")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != 5 or data[-1, 0] < 0.99 * STOP:
        pytest.fail(f"transient incomplete: {data.shape} points up to {data[-1, 0]:.3g} s")
    return data


def code_at(data, time_ns):
    bits = ""
    for column in (4, 3, 2, 1):
        level = np.interp(time_ns * 1e-9, data[:, 0], data[:, column])
        if level > 0.9 * VDD:
            bits += "1"
        elif level < 0.1 * VDD:
            bits += "0"
        else:
            bits += "?"
    return bits


def subckt_body(text):
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0] == f".subckt trim_latch {PORTS}"
    assert lines[-1].split()[0] == ".ends"
    return lines[1:-1]


def test_netlist_uses_kit_latches_with_reset_pin(tmp_path):
    result = build_netlist(tmp_path)
    assert result.returncode == 0, result.stderr
    kit = load_netlist_module().read_kit_subckts(
        pdk_root() / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

    instances = []
    for line in subckt_body((tmp_path / "trim_latch.spice").read_text()):
        fields = line.split()
        assert fields[0].startswith("x"), line
        pins = dict(zip(kit[fields[-1]], fields[1:-1]))
        assert len(pins) == len(fields) - 2, line
        assert pins["VDD"] == "vdd" and pins["VSS"] == "vss", line
        instances.append((fields[-1], pins))

    # A gate on trim_load in front of D would race the closing latch
    data_pins = {f"d{bit}" for bit in range(4)}
    inverted = {pins["Y"]: pins["A"] for cell, pins in instances if cell == "sg13g2_inv_1"}
    latches = [pins for cell, pins in instances if "GATE" in pins]
    assert len(latches) == 4
    for pins in latches:
        assert pins["GATE"] == "trim_load"
        assert pins.get("RESET_B") == "rst_n"
        assert pins["D"] in data_pins or inverted.get(pins["D"]) in data_pins


def test_transient_reset_load_hold(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    root = pdk_root()
    result = build_netlist(tmp_path)
    assert result.returncode == 0, result.stderr

    deck = write_deck(tmp_path, tmp_path / "trim_latch.spice", root)
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(tmp_path))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    data = read_waveforms(tmp_path / "trim_latch_q.txt")

    observed = [(time, code_at(data, time)) for time, _ in CHECKS]
    assert observed == CHECKS


def test_bad_rtl_fails(tmp_path):
    rtl = tmp_path / "trim_latch.sv"
    rtl.write_text("module trim_latch (input logic rst_n, output logic q0);\n"
                   "    assign q0 = missing_net;\nendmodule\n")
    result = build_netlist(tmp_path, rtl)
    assert result.returncode != 0
    assert "elaborate failed" in result.stderr
    assert not (tmp_path / "trim_latch.spice").exists()


def test_tristate_output_is_unmapped(tmp_path):
    rtl = tmp_path / "trim_latch.sv"
    rtl.write_text("module trim_latch (input logic trim_load, input logic d0, output logic q0);\n"
                   "    assign q0 = trim_load ? d0 : 1'bz;\nendmodule\n")
    result = build_netlist(tmp_path, rtl)
    assert result.returncode != 0
    assert "map failed" in result.stderr


def test_missing_rtl_fails(tmp_path):
    result = build_netlist(tmp_path, tmp_path / "absent.sv")
    assert result.returncode != 0
    assert "RTL not found" in result.stderr


def test_unmapped_cell_is_rejected():
    netlist = load_netlist_module()
    module = {
        "ports": {"d0": {"direction": "input", "bits": [2]},
                  "q0": {"direction": "output", "bits": [3]}},
        "cells": {"latch": {"type": "$_DLATCH_PP1_",
                            "connections": {"D": [2], "E": [2], "Q": [3]}}},
    }
    with pytest.raises(netlist.NetlistError, match="unmapped"):
        netlist.spice_lines(module, {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}, "x.sv")


def test_constant_pin_is_rejected():
    netlist = load_netlist_module()
    module = {
        "ports": {"q0": {"direction": "output", "bits": [2]}},
        "cells": {"inverter": {"type": "sg13g2_inv_1",
                               "port_directions": {"A": "input", "Y": "output"},
                               "connections": {"A": ["1"], "Y": [2]}}},
    }
    with pytest.raises(netlist.NetlistError, match="tied"):
        netlist.spice_lines(module, {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}, "x.sv")


def reset_mux_module(reset_level):
    # $dlatch behind reset muxes as read_slang emits them, reset select on bit 2
    enable = {reset_level: ["1"], 1 - reset_level: [20]}
    data = {reset_level: ["0", "1"], 1 - reset_level: [30, 31]}
    return {
        "ports": {},
        "cells": {
            "enable_mux": {"type": "$mux", "parameters": {"WIDTH": "1"},
                           "connections": {"A": enable[0], "B": enable[1], "S": [2],
                                           "Y": [40]}},
            "data_mux": {"type": "$mux", "parameters": {"WIDTH": "10"},
                         "connections": {"A": data[0], "B": data[1], "S": [2],
                                         "Y": [41, 42]}},
            "latch": {"type": "$dlatch",
                      "parameters": {"EN_POLARITY": "1", "WIDTH": "10"},
                      "connections": {"EN": [40], "D": [41, 42], "Q": [50, 51]}},
        },
    }


@pytest.mark.parametrize("reset_level", [0, 1])
def test_fold_moves_reset_onto_latch(reset_level):
    netlist = load_netlist_module()
    module = reset_mux_module(reset_level)
    assert netlist.fold_latch_resets(module) == 1
    latch = module["cells"]["latch"]
    assert latch["type"] == "$adlatch"
    assert latch["parameters"]["ARST_POLARITY"] == reset_level
    assert latch["connections"]["EN"] == [20]
    assert latch["parameters"]["ARST_VALUE"] == "10"
    assert latch["connections"]["ARST"] == [2]
    assert latch["connections"]["D"] == [30, 31]
    assert latch["connections"]["Q"] == [50, 51]


def test_fold_needs_constant_reset_value():
    netlist = load_netlist_module()
    module = reset_mux_module(0)
    module["cells"]["data_mux"]["connections"]["A"] = ["x", "x"]
    assert netlist.fold_latch_resets(module) == 0
    assert module["cells"]["latch"]["type"] == "$dlatch"
