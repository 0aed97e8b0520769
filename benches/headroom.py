import re
from dataclasses import dataclass

from benches import common

SWING = 0.075
CODES = (0, 15)
SIGNS = ((1, 1), (1, -1), (-1, 1), (-1, -1))
# ngspice's notes on stderr can split a line of stdout, so the figures go to a file of their own
RESULTS = "headroom.txt"
MOS = re.compile(r"(?i)^(x\S+)\s.*\s(sg13_lv_[np]mos)\b")


@dataclass
class Margin:
    block: str
    device: str
    code: int
    inputs: int
    outputs: int
    vds: float
    vdsat: float

    @property
    def volts(self):
        return abs(self.vds) - abs(self.vdsat)

    def describe(self):
        swing = 1000 * SWING
        held = f"inputs {self.inputs * swing:+.0f} mV" if self.block == "gm_unit" else "vcm"
        return (f"{self.block} {self.device} at code {self.code:04b}, {held}, outputs {self.outputs * swing:+.0f} mV: "
                f"|Vds| {abs(self.vds):.3f} V, |Vdsat| {abs(self.vdsat):.3f} V")


# NETLIST

def subcircuit(netlist_text, cell):
    """Ports and body lines of the first definition of a subcircuit."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends\b", netlist_text)
    if not found:
        raise ValueError(f"no .subckt {cell} in the netlist")
    return found.group(1).split(), found.group(2).splitlines()


def transistors(body):
    """(instance, model) of every MOS placed directly in a subcircuit body."""
    found = []
    for line in body:
        match = MOS.match(line.strip())
        if match:
            found.append((match.group(1).lower(), match.group(2).lower()))
    if not found:
        raise ValueError("the subcircuit holds no sg13_lv MOS")
    return found


def connections(text, cell, ports):
    """Instance name and port-to-net map of the one instance of `cell` in a netlist."""
    lines = [line.split() for line in text.splitlines()]
    found = [fields for fields in lines if len(fields) > 1 and fields[0][0] in "xX" and fields[-1] == cell]
    if len(found) != 1:
        raise ValueError(f"expected one instance of {cell}, found {len(found)}")
    nets = found[0][1:-1]
    if len(nets) != len(ports):
        raise ValueError(f"{found[0][0]} has {len(nets)} nets, {cell} has {len(ports)} ports")
    return found[0][0].lower(), dict(zip(ports, nets))


def reference_port(top_text, filter_ports, bias_ports):
    """The bias port that drives the filter's vcm port in the top level."""
    _, filter_nets = connections(top_text, "filter", filter_ports)
    _, bias_nets = connections(top_text, "bias", bias_ports)
    if "vcm" not in filter_nets:
        raise ValueError("the filter has no vcm port")
    driving = [port for port, net in bias_nets.items() if net == filter_nets["vcm"]]
    if len(driving) != 1:
        raise ValueError(f"the filter's vcm net {filter_nets['vcm']} is not one bias port")
    return driving[0]


def instance(name, cell, ports, nets):
    """An instance line with each port on the net of its own name unless `nets` says otherwise."""
    return " ".join([name, *(nets.get(port, port) for port in ports), cell])


# RESULTS

def parse(log, devices):
    """Margins from the deck's 'margin BLOCK DEVICE CODE IN OUT VDS VDSAT' lines; every case must be there."""
    rows = re.findall(r"(?m)^margin (\S+) (\S+) (\d+) (-?1) (-?1) (\S+) (\S+)\s*$", log)
    margins = []
    for block, device, code, inputs, outputs, vds, vdsat in rows:
        try:
            margins.append(Margin(block, device, int(code), int(inputs), int(outputs), float(vds), float(vdsat)))
        except ValueError:
            raise ValueError(f"unreadable margin line for {block} {device}: {vds} {vdsat}") from None
    seen = {(item.block, item.device, item.code, item.inputs, item.outputs) for item in margins}
    expected = {(block, device, code, inputs, outputs) for block, device in devices
                for code in CODES for inputs, outputs in SIGNS}
    if seen != expected or len(margins) != len(expected):
        raise ValueError(f"expected {len(expected)} margin lines, found {len(margins)}, "
                         f"{len(expected - seen)} cases missing")
    if any(not (abs(item.vds) < 10 and abs(item.vdsat) < 10) for item in margins):
        raise ValueError("a Vds or Vdsat is not a sensible voltage")
    return margins


def least(margins, block):
    chosen = [item for item in margins if item.block == block]
    if not chosen:
        raise ValueError(f"no margins for {block}")
    return min(chosen, key=lambda item: item.volts)


# DECK

def deck(corner, unit_ports, unit_devices, cmfb_ports, cmfb_devices, bias_ports, reference):
    supplies = {"vdd": "vdda", "vss": "0"}
    unit = instance("XU", "gm_unit", unit_ports, {**supplies, "vcm": reference, "inp": "in_p", "inn": "in_n",
                                                  "outp": "out_p", "outn": "out_n", "cmc": "cmc"})
    slice_ = instance("XC", "cmfb", cmfb_ports, {**supplies, "vcm": reference, "outp": "out_p", "outn": "out_n",
                                                 "cmc": "sense_out"})
    bias = instance("XB", "bias", bias_ports, supplies)

    lines = []
    for code in CODES:
        bits = common.code_bits(code)
        lines += [f"alter vt{bit} dc={corner.vddd * level:g}" for bit, level in enumerate(bits)]
        lines += ["alter vip dc=0", "alter vin dc=0", "alter vop dc=0", "alter von dc=0",
                  # the unit's common-mode gate is set where the held outputs take no net current
                  f"dc vcmc 0 {corner.vdd:g} 1m", "let spill=i(vop)+i(von)", "meas dc balance when spill=0",
                  f'echo "balance {code} $&balance" >> {RESULTS}', "alter vcmc dc=$&balance"]
        for inputs, outputs in SIGNS:
            lines += [f"alter vip dc={inputs * SWING:g}", f"alter vin dc={-inputs * SWING:g}",
                      f"alter vop dc={outputs * SWING:g}", f"alter von dc={-outputs * SWING:g}", "op"]
            for block, path, devices in (("gm_unit", "xu", unit_devices), ("cmfb", "xc", cmfb_devices)):
                for device, model in devices:
                    probe = f"@n.{path}.{device}.n{model}"
                    lines += [f"let vds={probe}[vds]", f"let vdsat={probe}[vdss]",
                              f'echo "margin {block} {device} {code} {inputs} {outputs} $&vds $&vdsat" >> {RESULTS}']
            lines.append(f'let level=v({reference})\necho "vcm {code} {inputs} {outputs} $&level" >> {RESULTS}')

    return f"""* almpi unit headroom at the swing peaks
.include "{corner.header}"
.include "{corner.netlist}"
{common.RSHUNT}
* SUPPLY AND TRIM
VA vdda 0 {{vdd}}
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0

* BIAS
{bias}

* HELD NODES
* copies of the filter's common-mode reference, offset by the swing, so the held nodes draw nothing from the bias
EIP ip_rest 0 {reference} 0 1
EIN in_rest 0 {reference} 0 1
EOP op_rest 0 {reference} 0 1
EON on_rest 0 {reference} 0 1
VIP in_p ip_rest 0
VIN in_n in_rest 0
VOP out_p op_rest 0
VON out_n on_rest 0
VCMC cmc 0 0.6

* UNIT AND CMFB SLICE
{unit}
{slice_}

.control
set num_threads=1
{chr(10).join(lines)}
.endc
.end
"""


def main():
    corner = common.corner_from_environment()
    text = corner.netlist.read_text(errors="replace")
    unit_ports, unit_body = subcircuit(text, "gm_unit")
    cmfb_ports, cmfb_body = subcircuit(text, "cmfb")
    bias_ports, _ = subcircuit(text, "bias")
    filter_ports, _ = subcircuit((common.ROOT / "cells/filter.spice").read_text(), "filter")
    reference = reference_port((common.ROOT / "cells/almpi.spice").read_text(), filter_ports, bias_ports)
    unit_devices, cmfb_devices = transistors(unit_body), transistors(cmfb_body)
    results = corner.folder / RESULTS
    results.unlink(missing_ok=True)
    common.run(deck(corner, unit_ports, unit_devices, cmfb_ports, cmfb_devices, bias_ports, reference),
               corner.folder, "headroom")
    log = results.read_text()

    for code in CODES:
        balance = common.echoed(log, f"balance {code}")
        if not 0 < balance < corner.vdd:
            raise SystemExit(f"no common-mode gate voltage balances the unit at code {code:04b}")
        print(f"code {code:04b}: cmc {balance:.4f} V, {reference} {common.echoed(log, f'vcm {code} 1 1'):.4f} V")

    devices = [("gm_unit", name) for name, _ in unit_devices] + [("cmfb", name) for name, _ in cmfb_devices]
    margins = parse(log, devices)
    for block, device in devices:
        worst = min((item for item in margins if (item.block, item.device) == (block, device)),
                    key=lambda item: item.volts)
        print(f"{1000 * worst.volts:8.1f} mV  {worst.describe()}")

    unit, slice_ = least(margins, "gm_unit"), least(margins, "cmfb")
    print(f"least in the unit: {unit.describe()}")
    print(f"least in the cmfb slice: {slice_.describe()}")
    print(f"headroom_mv = {1000 * unit.volts:.1f}")
    print(f"cmfb_headroom_mv = {1000 * slice_.volts:.1f}")


if __name__ == "__main__":
    main()
