from pathlib import Path

import pytest

from benches.headroom import (CODES, SIGNS, Margin, connections, instance, least, parse, reference_port, subcircuit,
                              transistors)

ROOT = Path(__file__).resolve().parent.parent
DEVICES = [("gm_unit", "xm1"), ("gm_unit", "xm11"), ("cmfb", "xm5")]


def results(values):
    """Margin lines for every case, each device at its own (vds, vdsat) unless a case overrides it."""
    lines = []
    for block, device in DEVICES:
        for code in CODES:
            for inputs, outputs in SIGNS:
                vds, vdsat = values.get((device, code, inputs, outputs), values[device])
                lines.append(f"margin {block} {device} {code} {inputs} {outputs} {vds} {vdsat}")
    return "\n".join(lines) + "\n"


BASE = {"xm1": (0.6, 0.12), "xm11": (0.3, 0.15), "xm5": (0.2, 0.11)}


def test_least_margin_and_its_case():
    values = dict(BASE)
    values[("xm11", 15, -1, 1)] = (0.21, 0.16)
    margins = parse(results(values), DEVICES)
    worst = least(margins, "gm_unit")
    assert (worst.device, worst.code, worst.inputs, worst.outputs) == ("xm11", 15, -1, 1)
    assert worst.volts == pytest.approx(0.05)
    assert least(margins, "cmfb").volts == pytest.approx(0.09)


def test_pmos_reads_in_magnitudes():
    assert Margin("gm_unit", "xm11", 0, 1, 1, -0.30, -0.12).volts == pytest.approx(0.18)
    assert Margin("gm_unit", "xm11", 0, 1, 1, 0.10, 0.15).volts == pytest.approx(-0.05)


def test_missing_case_fails():
    text = results(BASE).splitlines()
    with pytest.raises(ValueError, match="missing"):
        parse("\n".join(text[1:]), DEVICES)


def test_garbled_value_fails():
    text = results(BASE).replace("0.6 0.12", "0.6 nonsense", 1)
    with pytest.raises(ValueError):
        parse(text, DEVICES)
    with pytest.raises(ValueError):
        parse(results(BASE).replace("0.6 0.12", "0.6 1e30", 1), DEVICES)


def test_duplicate_line_fails():
    text = results(BASE)
    with pytest.raises(ValueError):
        parse(text + text.splitlines()[0] + "\n", DEVICES)


def test_no_margins_for_block_fails():
    with pytest.raises(ValueError):
        least(parse(results(BASE), DEVICES), "bias")


def test_netlist_reading():
    text = """* cells
.subckt one a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=1u
* comment sg13_lv_pmos
XM2 a b vdd vdd sg13_lv_pmos w=1u l=1u
XD a b vss degeneration
.ends one
.subckt one a
.ends
"""
    ports, body = subcircuit(text, "one")
    assert ports == ["a", "b", "vdd", "vss"]
    assert transistors(body) == [("xm1", "sg13_lv_nmos"), ("xm2", "sg13_lv_pmos")]
    assert instance("XU", "one", ports, {"a": "in_p", "vss": "0"}) == "XU in_p b vdd 0 one"
    with pytest.raises(ValueError):
        subcircuit(text, "two")
    with pytest.raises(ValueError):
        transistors(["XD a b vss degeneration"])


def test_real_unit_has_tails_pair_and_loads():
    ports, body = subcircuit((ROOT / "cells/gm_unit.spice").read_text(), "gm_unit")
    models = [model for _, model in transistors(body)]
    assert models.count("sg13_lv_nmos") >= 4 and models.count("sg13_lv_pmos") >= 2
    assert {"inp", "inn", "outp", "outn", "cmc", "vdd", "vss"} <= set(ports)


TOP = """.subckt top a vdd vss
XB vbn vref vcm vdd vss bias
XF a vref vbn vdd vss filter
.ends top
"""


def test_reference_follows_the_filter_port():
    assert connections(TOP, "filter", ["x", "vcm", "vbn", "vdd", "vss"]) == (
        "xf", {"x": "a", "vcm": "vref", "vbn": "vbn", "vdd": "vdd", "vss": "vss"})
    assert reference_port(TOP, ["x", "vcm", "vbn", "vdd", "vss"], ["vbn", "vref", "vcm", "vdd", "vss"]) == "vref"
    assert reference_port(TOP.replace("XF a vref", "XF a vcm"), ["x", "vcm", "vbn", "vdd", "vss"],
                          ["vbn", "vref", "vcm", "vdd", "vss"]) == "vcm"


def test_reference_that_no_bias_port_drives_fails():
    with pytest.raises(ValueError):
        reference_port(TOP.replace("XF a vref", "XF a other"), ["x", "vcm", "vbn", "vdd", "vss"],
                       ["vbn", "vref", "vcm", "vdd", "vss"])
    with pytest.raises(ValueError):
        connections(TOP, "filter", ["x", "vcm"])
    with pytest.raises(ValueError):
        connections(TOP + "XG a b filter\n", "filter", ["x", "y"])


def test_real_top_level_has_a_reference():
    filter_ports, _ = subcircuit((ROOT / "cells/filter.spice").read_text(), "filter")
    bias_ports, _ = subcircuit((ROOT / "cells/bias.spice").read_text(), "bias")
    assert reference_port((ROOT / "cells/almpi.spice").read_text(), filter_ports, bias_ports) in bias_ports
