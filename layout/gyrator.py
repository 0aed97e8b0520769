import argparse
import datetime
import math
import os

import gdstk

from layout import draw, netlist

CELLS = ["cells/gm_unit.spice", "cells/degeneration.spice", "cells/cmfb.spice", "cells/gyrator.spice"]
GROUND, SUPPLY = "vss", "vdd"
PCELL_OF = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}
WIRE_LOAD = "cparasitic"         # estimated wire loads, which the drawn block replaces
SEGMENT = 44.0                   # longest straight rppd segment (um)
TIE_RUN = 12.0                   # widest run of PMOS between well ties (um)
BUS = 1.4                        # Metal4 bus pitch (um)
PORT_STUB = 2.0                  # bus length left of the first column, where the port is labelled
QUIET = {"vdd", "vss", "vbn", "vbp", "vbpc", "vcm", "t0", "t1", "t2", "t3"}
UNIT_GAP = 1.0

# FLOORPLANS
# Bands from the port channel upward, by instance name; a tuple is a common-centroid quad.
CMFB_PLAN = [
    "ptap",
    ("XM1", "XM2"),
    "ptap",
    ("XM3", "XM4"),
    "ptap",
    ["XM5", "XM6"],
    "ptap",
    ["XM7"],
]
UNIT_PLAN = [
    [["XRI1", "XRI2"]],
    "ptap",
    ("XM1", "XM2"),
    "ptap",
    ["XM11", "XM12"],
    ["XM7", "XM9", "XM10", "XM8"],
    ["XM5", "XM6"],
    "ptap",
    ["XM13", "XM3", "XM4", "XM14"],
    "ptap",
    ["XD.XM1", "XD.XM2", "XD.XM3", "XD.XM4", "XD.XM5", "XD.XM6"],
    "ptap",
    [["XD.XR1", "XD.XR2"]],
    [["XD.XR3"], ["XD.XR4"], ["XD.XR5"]],
    [["XD.XR6", "XD.XR8", "XD.XR9", "XD.XR7", "XD.XR10", "XD.XR11"]],
]

PLANS = {"cmfb": CMFB_PLAN, "gm_unit": UNIT_PLAN}


def flatten(subckts, name, prefix="", mapping=None):
    subckt = subckts[name]
    mapping = mapping if mapping is not None else {port: port for port in subckt.ports}
    devices = []
    for instance in subckt.instances:
        nets = [mapping.get(net, prefix + net) for net in instance.nets]
        if instance.model in subckts:
            child = subckts[instance.model]
            if len(child.ports) != len(nets):
                raise ValueError(f"{prefix}{instance.name}: {len(nets)} nets for {len(child.ports)} ports")
            devices += flatten(subckts, instance.model, prefix + instance.name + ".", dict(zip(child.ports, nets)))
        elif instance.model == WIRE_LOAD:
            continue
        elif instance.model in PCELL_OF:
            devices.append(netlist.Instance(prefix + instance.name, nets, instance.model, instance.params))
        else:
            raise ValueError(f"{prefix}{instance.name}: no layout for model {instance.model}")
    return devices


class Kit:
    """Items drawn from the kit's PCells at the sizes the SPICE gives."""

    def __init__(self, folder):
        self.pcells = draw.PCells(folder)

    def cell(self, pcell, params):
        return self.pcells.cell(pcell, params)

    def mos(self, name, device, width=None, fingers=None, nets=None):
        drain, gate, source, bulk = nets or device.nets
        pmos = PCELL_OF[device.model] == "pmos"
        expected = SUPPLY if pmos else GROUND
        if bulk != expected:
            raise ValueError(f"{device.name}: bulk on {bulk}, the layout ties it to {expected}")
        width = width or device.params["w"]
        fingers = fingers or int(device.params.get("ng", 1))
        finger = width * 1e6 / fingers
        if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
            # the PCell draws such a finger with no contacts
            raise ValueError(f"{name}: a finger of {finger:.4f} um is under 0.3 um and off the 10 nm grid")
        params = {"w": draw.um(width), "l": draw.um(device.params["l"]), "ng": fingers}
        pcell = self.cell(PCELL_OF[device.model], params)
        return draw.mos_item(name, pcell, (drain, gate, source), pmos)

    def halves(self, device):
        """Two equal halves of a device, and a dummy of the same size with every terminal on the bulk."""
        fingers = int(device.params.get("ng", 1))
        half_fingers = fingers // 2 if fingers % 2 == 0 else fingers
        width = device.params["w"] / 2
        bulk = device.nets[3]
        made = [self.mos(f"{device.name}_{part}", device, width, half_fingers) for part in "ab"]
        dummy = self.mos(f"{device.name}_dummy", device, width, half_fingers, [bulk] * 4)
        return made, dummy

    def segments(self, device):
        length, width = device.params["l"] * 1e6, device.params["w"] * 1e6
        count = max(1, math.ceil(length / SEGMENT - 1e-9))
        piece = draw.snap(length / count)
        params = {"w": draw.um(width * 1e-6), "l": draw.um(piece * 1e-6)}
        return [self.cell("rppd", params)] * count

    def resistors(self, name, devices):
        return draw.resistor_stack(name, [(self.segments(d), d.nets[0], d.nets[1]) for d in devices])

    def cap(self, device):
        params = {"w": draw.um(device.params["w"]), "l": draw.um(device.params["l"])}
        return draw.cap_item(device.name, self.cell("cmim", params), device.nets[0], device.nets[1])

    def ptap(self, width):
        cell = self.cell("ptap1", {"w": draw.um(draw.snap(width) * 1e-6), "l": "0.78u"})
        return draw.tap_item("ptap", cell, GROUND)

    def ntap(self):
        return draw.tap_item("ntap", self.cell("ntap1", {"w": "2u", "l": "1u"}), SUPPLY, "n")


def with_well_ties(items, kit):
    """Well ties at both ends of a PMOS band and between devices wherever the run since the last tie
    grows past TIE_RUN, so that every PMOS lies within 20 um of one (LU.a)."""
    tied = [kit.ntap()]
    run = 0.0
    for item in items:
        width = item.bbox[2] - item.bbox[0]
        if run and run + width > TIE_RUN:
            tied.append(kit.ntap())
            run = 0.0
        tied.append(item)
        run += width
    return tied + [kit.ntap()]


def prune(band, devices, name):
    """The band without the devices that the subcircuit no longer has."""
    if isinstance(band, tuple):
        missing = [part for part in band if part not in devices]
        if missing:
            print(f"{name}: no {', '.join(missing)}, so the quad {band} is left out")
            return None
        return band
    kept = []
    for entry in band:
        group = entry if isinstance(entry, list) else [entry]
        for part in group:
            if part not in devices:
                print(f"{name}: the floorplan names {part}, which the subcircuit no longer has")
        group = [part for part in group if part in devices]
        if group:
            kept.append(group if isinstance(entry, list) else group[0])
    return kept


def plan_block(kit, subckts, name, plan, channel=0.0):
    """Lay a flattened subcircuit out band by band; devices that the plan does not name get a band each."""
    devices = {device.name: device for device in flatten(subckts, name)}
    block = draw.Block(name, subckts[name].ports, channel, QUIET)
    named = set()
    for band in plan:
        if band == "ptap":
            block.add_tap(kit.ptap)
            continue
        band = prune(band, devices, name)
        if not band:
            continue
        if isinstance(band, tuple):
            first, second = (devices[part] for part in band)
            (a1, a2), dummy = kit.halves(first)
            (b1, b2), _ = kit.halves(second)
            block.add(dummy, a1, b1, dummy)
            block.add(dummy, b2, a2, dummy)
            named.update(band)
            continue
        items = []
        for entry in band:
            group = [devices[part] for part in (entry if isinstance(entry, list) else [entry])]
            named.update(device.name for device in group)
            if group[0].model == "rppd":
                items.append(kit.resistors("_".join(device.name for device in group), group))
            elif group[0].model == "cap_cmim":
                items.append(kit.cap(group[0]))
            else:
                items.append(kit.mos(group[0].name, group[0]))
        pmos = any(item.well == "n" for item in items)
        if pmos:
            items = with_well_ties(items, kit)
        block.add(*items, well="n" if pmos else "", spread=True)
    for device in devices.values():
        if device.name in named:
            continue
        print(f"{name}: {device.name} is not in the floorplan, so it gets a band of its own")
        if device.model == "rppd":
            block.add(kit.resistors(device.name, [device]))
        elif device.model == "cap_cmim":
            block.add(kit.cap(device))
        elif PCELL_OF[device.model] == "pmos":
            block.add(kit.mos(device.name, device), kit.ntap(), well="n")
        else:
            block.add(kit.mos(device.name, device))
    return block


def gyrator(kit, subckts, name="gyrator"):
    """Two rows of units and slices facing each other across one port channel, the lower row mirrored
    and moved half a strap pitch so that the straps of the two rows interleave. A Metal4 bus in the
    channel takes each port along the rows as far as it is used, and is labelled at its left end;
    each port strap enters the channel only as far as its bus."""
    top = subckts[name]
    nets = draw.interleaved(top.ports, QUIET)
    channel = len(nets) * BUS + 2 * draw.EDGE
    blocks = {}
    for child, plan in PLANS.items():
        blocks[child] = plan_block(kit, subckts, child, plan, channel)
        blocks[child].build(stubs=True)
    unknown = [instance.name for instance in top.instances if instance.model not in PLANS]
    if unknown:
        raise ValueError(f"{name}: no floorplan for {unknown}")

    # ROWS
    # The units split between the two rows; the slices follow the upper row's units, beyond the
    # lower row's end, where no strap of the other row meets theirs.
    units = [instance for instance in top.instances if instance.model == "gm_unit"]
    slices = [instance for instance in top.instances if instance.model == "cmfb"]
    half = (len(units) + 1) // 2
    pitch = blocks["gm_unit"].width + UNIT_GAP
    lower = [(instance, index * pitch + draw.STRAP / 2) for index, instance in enumerate(units[:half])]
    upper = [(instance, index * pitch) for index, instance in enumerate(units[half:])]
    start = half * pitch + draw.STRAP
    for index, instance in enumerate(slices):
        upper.append((instance, start + index * (blocks["cmfb"].width + UNIT_GAP)))

    cell = gdstk.Cell(name)
    level = {net: draw.EDGE + draw.WIRE / 2 + index * BUS for index, net in enumerate(nets)}
    reach = {}
    crossing = []
    for row, mirrored in ((lower, True), (upper, False)):
        for instance, x in row:
            block = blocks[instance.model]
            ports = subckts[instance.model].ports
            if len(instance.nets) != len(ports):
                raise ValueError(f"{instance.name}: {len(instance.nets)} nets for {len(ports)} ports")
            origin = (x, channel) if mirrored else (x, 0.0)
            cell.add(gdstk.Reference(block.cell, origin=origin, x_reflection=mirrored))
            for port, net in zip(ports, instance.nets):
                if net not in level:
                    raise ValueError(f"{instance.name}: {net} is no port of {name}, and only ports are bussed")
                strap = x + block.straps[port]
                entry = 0.0 if mirrored else channel
                draw.box(cell, "m3", strap - draw.WIRE / 2, min(entry, level[net] - draw.WIRE / 2),
                         strap + draw.WIRE / 2, max(entry, level[net] + draw.WIRE / 2))
                draw.via(cell, "m3", strap, level[net])
                reach[net] = max(reach.get(net, strap), strap)
                crossing.append(strap)
    crossing.sort()
    for first, second in zip(crossing, crossing[1:]):
        if second - first < draw.STRAP / 2 - 1e-6:
            raise ValueError(f"{name}: straps at {first:.3f} and {second:.3f} um meet in the channel")

    # BUSES AND PORTS
    for net in nets:
        if net not in reach:
            raise ValueError(f"{name}: port {net} reaches no unit or slice")
        low, high = level[net] - draw.WIRE / 2, level[net] + draw.WIRE / 2
        draw.box(cell, "m4", -PORT_STUB, low, reach[net] + draw.WIRE / 2, high)
        draw.label(cell, "m4", net, -PORT_STUB + 0.3, level[net], 0.3)
    return cell


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path, timestamp=datetime.datetime(2000, 1, 1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", nargs="?", default="gyrator", help="gyrator, gm_unit or cmfb")
    parser.add_argument("--gds", default="build/gds", help="folder for the finished GDS")
    parser.add_argument("--pcells", default="build/layout", help="folder for the rendered PCells")
    args = parser.parse_args()
    subckts = netlist.read(CELLS)
    kit = Kit(args.pcells)
    if args.cell in PLANS:
        block = plan_block(kit, subckts, args.cell, PLANS[args.cell])
        cell = block.build(labelled=True)
    elif args.cell == "gyrator":
        cell = gyrator(kit, subckts)
    else:
        raise SystemExit(f"no floorplan for {args.cell}")
    path = os.path.join(args.gds, args.cell + ".gds")
    write(cell, path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{path}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
