import json
import math
import os
import subprocess
from dataclasses import dataclass, field

import gdstk

GRID = 0.005
LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "via1": (19, 0),
    "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0),
    "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = ["via1", "via2", "via3", "via4", "topvia1"]
LABEL_DROP = {(63, 0), (51, 0), (52, 0), (40, 0)}  # PCell text, thermal and substrate markers

# PITCHES AND CLEARANCES (um)
TRACK = 0.6          # Metal2 track pitch
STRAP = 1.2          # Metal3 strap pitch, wide to keep the coupling between straps low
WIRE = 0.3           # Metal2 and Metal3 width
PAD = 0.29           # metal landing of a 0.19 um via
CUT = 0.19
ITEM_GAP = 1.0       # between items in a band
TRACK_CLEAR = 0.5    # from an item's outline to its first track
BAND_GAP = 0.6       # from the last track of a band to the next band's first track
EDGE = 0.6           # from the cell outline to the ends of tracks


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=datatype))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, lower, x, y):
    """A single cut from metal `lower` to the next metal up, with square landings."""
    index = METALS.index(lower)
    if lower == "m5":
        square(cell, "topvia1", x, y, 0.42)
        square(cell, "m5", x, y, 0.62)
        square(cell, "tm1", x, y, 1.64)
        return
    square(cell, CUTS[index], x, y, CUT)
    square(cell, lower, x, y, PAD)
    square(cell, METALS[index + 1], x, y, PAD)


def stack(cell, lower, upper, x, y):
    for index in range(METALS.index(lower), METALS.index(upper)):
        via(cell, METALS[index], x, y)
    # A lone landing of 0.29 um is under the minimum metal area (M2.d to M4.d), so the middle ones grow.
    for metal in METALS[METALS.index(lower) + 1:METALS.index(upper)]:
        square(cell, metal, x, y, 0.4)


def label(cell, metal, text, x, y, size=0.4):
    number = LAYER[metal][0]
    box_half = size / 2
    cell.add(gdstk.rectangle((snap(x - box_half), snap(y - box_half)), (snap(x + box_half), snap(y + box_half)),
                             layer=number, datatype=2))
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=2))


# KIT PCELLS

class PCells:
    """The kit's PCells, each rendered once by KLayout's Python into its own GDS in a folder."""

    def __init__(self, folder):
        self.folder = folder
        self.cells = {}

    @staticmethod
    def name(pcell, params):
        words = [pcell] + [f"{key}{str(value).rstrip('u')}" for key, value in sorted(params.items())]
        return "_".join(words).replace(".", "p").replace("-", "m")

    def cell(self, pcell, params):
        name = self.name(pcell, params)
        if name in self.cells:
            return self.cells[name]
        path = os.path.join(self.folder, name + ".gds")
        if not os.path.exists(path):
            self.render(name, pcell, params)
        self.cells[name] = load(path, name)
        return self.cells[name]

    def render(self, name, pcell, params):
        python = os.environ.get("PYTHON_EXE")
        if not python:
            raise SystemExit("PYTHON_EXE is not set: it names the Python that has KLayout's module")
        os.makedirs(self.folder, exist_ok=True)
        listing = os.path.join(self.folder, name + ".json")
        with open(listing, "w") as handle:
            json.dump([{"name": name, "pcell": pcell, "params": params}], handle)
        script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "render.py")
        # The PCell library writes preprocessed modules to the temporary folder under fixed names,
        # so each build gets its own to keep other renderers out.
        scratch = os.path.join(self.folder, "tmp")
        os.makedirs(scratch, exist_ok=True)
        subprocess.run([python, script, listing, self.folder], check=True, env=dict(os.environ, TMPDIR=scratch))


def load(path, name):
    """A rendered PCell, flat, without its text and marker layers."""
    library = gdstk.read_gds(path)
    cell = [cell for cell in library.top_level() if cell.name == name][0]
    flat = gdstk.Cell(name)
    for polygon in cell.get_polygons():
        if (polygon.layer, polygon.datatype) not in LABEL_DROP:
            flat.add(polygon)
    return flat


def um(value):
    return f"{snap(value * 1e6):.3f}".rstrip("0").rstrip(".") + "u"


def rects(cell, layer):
    number, datatype = LAYER[layer]
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(set(found))


# ITEMS

@dataclass
class Pin:
    net: str
    x: float
    y: float
    side: str            # "up" or "down": the riser runs to a track above or below the item
    width: float = 0.16


@dataclass
class Item:
    name: str
    cell: gdstk.Cell
    pins: list
    well: str = ""       # "n" for a device that sits in NWell
    reserved: list = field(default_factory=list)   # x ranges no strap may cross

    @property
    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return x0, y0, x1, y1


def mos_item(name, pcell_cell, nets, pmos=False):
    """A MOS from the kit's PCell with its gate fingers joined by a contacted poly bar above the
    channel; drain and source stripes run down to the tracks, the gate bar up to its track."""
    drain, gate, source = nets
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell_cell))
    stripes = [(x0, x1, y0, y1) for x0, y0, x1, y1 in rects(pcell_cell, "m1")]
    stripes = sorted({(x0, x1): (x0, x1, y0, y1) for x0, x1, y0, y1 in stripes}.values())
    fingers = sorted({(x0, x1): (x0, y0, x1, y1) for x0, y0, x1, y1 in rects(pcell_cell, "poly")}.values())
    top = max(y1 for _, _, _, y1 in fingers)

    # GATE BAR
    left, right = fingers[0][0], fingers[-1][2]
    if right - left < 0.3:
        middle = (left + right) / 2
        left, right = middle - 0.15, middle + 0.15
    box(cell, "poly", left, top - 0.01, right, top + 0.32)
    row = top + 0.16
    count = max(1, int((right - left - 0.14 + 0.18) // 0.34))
    start = (left + right) / 2 - (count * 0.34 - 0.18) / 2
    for index in range(count):
        square(cell, "cont", start + index * 0.34 + 0.08, row, 0.16)
    box(cell, "m1", start - 0.05, row - 0.145, start + count * 0.34 - 0.18 + 0.05, row + 0.145)
    pins = [Pin(gate, (left + right) / 2, row, "up", 0.29)]

    # DRAIN AND SOURCE STRIPES
    for index, (x0, x1, y0, _) in enumerate(stripes):
        pins.append(Pin(source if index % 2 == 0 else drain, (x0 + x1) / 2, y0, "down", x1 - x0))
    return Item(name, cell, pins, "n" if pmos else "")


def resistor_stack(name, resistors, pitch_gap=1.2, riser_gap=0.8):
    """Rppd segments laid horizontally and stacked upward. `resistors` holds (segment cells, net a,
    net b); the segments of one resistor run in series, joined head to head at alternate ends."""
    cell = gdstk.Cell(name)
    ends = []
    y = 0.0
    row = 0
    for segments, net_a, net_b in resistors:
        heads = []
        for segment in segments:
            width = max(x1 for _, _, x1, _ in rects(segment, "poly"))
            lower, upper = sorted(rects(segment, "m1"), key=lambda rect: rect[1])
            cell.add(gdstk.Reference(segment, origin=(0.0, y + width), rotation=-math.pi / 2))
            middle = y + width / 2
            heads.append(((lower[1], lower[3], middle), (upper[1], upper[3], middle)))
            y += width + pitch_gap
        for index in range(len(heads) - 1):
            side = 1 if index % 2 == 0 else 0
            lower, upper = heads[index][side], heads[index + 1][side]
            box(cell, "m1", lower[0], lower[2], lower[1], upper[2])
        last_side = 1 if len(heads) % 2 == 1 else 0
        ends.append((net_a, heads[0][0], row, 0))
        ends.append((net_b, heads[-1][last_side], row + len(heads) - 1, last_side))
        row += len(heads)

    # Ends in the bottom row drop straight down; the others leave sideways and drop outside the heads.
    pins = []
    columns = [0, 0]
    bottom = -0.2
    for net, (x0, x1, middle), end_row, side in ends:
        if end_row == 0:
            box(cell, "m1", x0, middle, x1, bottom)
            pins.append(Pin(net, (x0 + x1) / 2, bottom, "down", 0.3))
            continue
        columns[side] += 1
        offset = riser_gap * columns[side]
        outer = x0 - offset if side == 0 else x1 + offset
        box(cell, "m1", min(x0, outer - 0.15), middle - 0.15, max(x1, outer + 0.15), middle + 0.15)
        box(cell, "m1", outer - 0.15, middle, outer + 0.15, bottom)
        pins.append(Pin(net, outer, bottom, "down", 0.3))
    return Item(name, cell, pins)


def tap_item(name, pcell_cell, net, well=""):
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell_cell))
    x0, y0, x1, y1 = rects(pcell_cell, "m1")[0]
    return Item(name, cell, [Pin(net, (x0 + x1) / 2, y0, "down", 0.3)], well)


def cap_item(name, pcell_cell, top_net, bottom_net):
    """A MIM with its bottom plate (Metal5) and its top plate (TopMetal1) taken down to Metal1 beside it."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell_cell))
    plate_right = rects(pcell_cell, "m5")[0][2]
    side = plate_right - 0.6

    # BOTTOM PLATE
    bottom_x, bottom_y = plate_right + 0.8, 0.5
    box(cell, "m5", plate_right - 0.1, 0.0, plate_right + 1.3, 1.0)
    stack(cell, "m1", "m5", bottom_x, bottom_y)

    # TOP PLATE
    island_x0 = plate_right + 1.9
    top_x, top_y = island_x0 + 0.82, side - 1.125
    box(cell, "tm1", side - 2.0, top_y - 0.82, island_x0 + 1.64, top_y + 0.82)
    box(cell, "m5", island_x0, top_y - 0.82, island_x0 + 1.64, top_y + 0.82)
    via(cell, "m5", top_x, top_y)
    stack(cell, "m1", "m5", top_x, top_y)
    box(cell, "m1", top_x - 0.15, top_y, top_x + 0.15, -0.6)
    box(cell, "m1", bottom_x - 0.15, bottom_y, bottom_x + 0.15, -0.6)
    pins = [Pin(bottom_net, bottom_x, -0.6, "down", 0.3), Pin(top_net, top_x, -0.6, "down", 0.3)]
    reserved = [(bottom_x - 0.6, bottom_x + 0.6), (top_x - 0.6, top_x + 0.6)]
    return Item(name, cell, pins, reserved=reserved)


# BANDS AND STRAPS

def interleaved(nets, quiet):
    """The nets with a quiet (DC) one between each two others where there are enough, so that no two
    signals run side by side."""
    signals = [net for net in nets if net not in quiet]
    calm = [net for net in nets if net in quiet]
    order = []
    while signals or calm:
        if signals:
            order.append(signals.pop(0))
        if calm:
            order.append(calm.pop(0))
    return order


@dataclass
class Band:
    items: list
    well: str = ""
    spread: bool = False     # share the cell's width out between the items
    tap: object = None       # a function of the cell's inner width that gives a tap item


@dataclass
class Track:
    net: str
    y: float
    xs: list             # where risers land on it


class Block:
    """Bands stacked upward from a port channel, each between its own Metal2 tracks, and one Metal3
    strap a net that joins that net's tracks and, for a port, runs down through the channel.
    A track reaches only from its risers to its strap."""

    def __init__(self, name, ports, channel=0.0, quiet=()):
        self.name = name
        self.ports = ports
        self.channel = channel
        self.quiet = set(quiet)
        self.bands = []
        self.named = set()
        self.count = 0

    def add(self, *items, well="", spread=False):
        self.bands.append(Band(list(items), well, spread))

    def add_tap(self, make):
        self.bands.append(Band([], tap=make))

    def natural_width(self):
        widest = 0.0
        for band in self.bands:
            if band.tap:
                continue
            widths = [item.bbox[2] - item.bbox[0] for item in band.items]
            widest = max(widest, sum(widths) + ITEM_GAP * (len(widths) - 1))
        return widest + 2 * EDGE

    def build(self, width=None, labelled=False, stubs=False):
        cell = gdstk.Cell(self.name)
        width = max(width or 0.0, self.natural_width())
        tracks = []
        reserved = []
        y = self.channel + BAND_GAP
        for band in self.bands:
            if band.tap:
                band = Band([band.tap(width - 2 * EDGE)])
            y = self._band(cell, band, y, width, tracks, reserved)

        # STRAPS
        # Each strap takes the free slot nearest the middle of its risers, which keeps tracks short.
        levels = {}
        landings = {}
        for track in tracks:
            levels.setdefault(track.net, []).append(track.y)
            landings.setdefault(track.net, []).extend(track.xs)
        wanted = [net for net in levels if net in self.ports or len(levels[net]) > 1]
        wanted += [port for port in self.ports if port not in wanted]
        slots = []
        x = EDGE + 0.5
        while x <= width - EDGE - WIRE:
            if not any(low - WIRE <= x <= high + WIRE for low, high in reserved):
                slots.append(x)
            x += STRAP
        if len(slots) < len(wanted):
            raise ValueError(f"{self.name}: {len(wanted)} straps and room for {len(slots)}")
        middle = {net: sum(landings[net]) / len(landings[net]) if landings.get(net) else 0.0 for net in wanted}
        straps = {}
        for net in sorted(wanted, key=lambda net: (middle[net], net)):
            slot = min(slots, key=lambda slot: (abs(slot - middle[net]), slot))
            slots.remove(slot)
            straps[net] = slot
        for net, x in straps.items():
            heights = levels.get(net, [])
            low = min(heights) - WIRE / 2
            if net in self.ports:
                low = self.channel if stubs else 0.0
            high = max(heights) + WIRE / 2 if heights else self.channel
            box(cell, "m3", x - WIRE / 2, low, x + WIRE / 2, high)
            for level in heights:
                via(cell, "m2", x, level)
            if labelled and net in self.ports:
                label(cell, "m3", net, x, 0.3, 0.3)

        # TRACKS
        for track in tracks:
            xs = track.xs + ([straps[track.net]] if track.net in straps else [])
            box(cell, "m2", min(xs) - WIRE / 2, track.y - WIRE / 2, max(xs) + WIRE / 2, track.y + WIRE / 2)
        self.width = width
        self.height = y
        self.straps = straps
        self.cell = cell
        return cell

    def _band(self, cell, band, y, width, tracks, reserved):
        below = []
        above = []
        for item in band.items:
            for pin in item.pins:
                target = below if pin.side == "down" else above
                if pin.net not in target:
                    target.append(pin.net)
        below = interleaved(below, self.quiet)
        above = interleaved(above, self.quiet)
        levels = {}
        for index, net in enumerate(reversed(below)):
            levels[("down", net)] = y + index * TRACK
        base = y + max(len(below) - 1, 0) * TRACK + TRACK_CLEAR + WIRE / 2
        widths = [item.bbox[2] - item.bbox[0] for item in band.items]
        gap = ITEM_GAP
        if band.spread and len(band.items) > 1:
            gap = max(ITEM_GAP, (width - 2 * EDGE - sum(widths)) / (len(widths) - 1))
        x = EDGE
        top = base
        placed = []
        for item in band.items:
            if id(item.cell) not in self.named:
                self.named.add(id(item.cell))
                self.count += 1
                item.cell.name = f"{self.name}_{self.count}_{item.name}".replace(".", "_")
            x0, y0, x1, y1 = item.bbox
            dx, dy = snap(x - x0), snap(base - y0)
            cell.add(gdstk.Reference(item.cell, origin=(dx, dy)))
            placed.append((item, dx, dy))
            top = max(top, y1 + dy)
            for low, high in item.reserved:
                reserved.append((low + dx, high + dx))
            x += x1 - x0 + gap
        first_above = top + TRACK_CLEAR + WIRE / 2
        for index, net in enumerate(above):
            levels[("up", net)] = first_above + index * TRACK

        # WELL
        if band.well == "n":
            left = min(item.bbox[0] + dx for item, dx, _ in placed)
            right = max(item.bbox[2] + dx for item, dx, _ in placed)
            box(cell, "nwell", left - 0.1, base - 0.1, right + 0.1, top + 0.1)

        # RISERS
        landings = {key: [] for key in levels}
        for item, dx, dy in placed:
            for pin in item.pins:
                level = levels[(pin.side, pin.net)]
                px, py = pin.x + dx, pin.y + dy
                half = pin.width / 2
                box(cell, "m1", px - half, py, px + half, level)
                via(cell, "m1", px, level)
                landings[(pin.side, pin.net)].append(px)
        for (side, net), level in levels.items():
            tracks.append(Track(net, level, landings[(side, net)]))
        last = max(levels.values()) if levels else top
        return max(last, top) + BAND_GAP + TRACK
