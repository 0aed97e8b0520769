import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import common, measure

BAND = (1e6, 20e6)
POINTS_PER_DECADE = 100
# from 10 kHz, where x is at its DC ratio, to 1 GHz, past the 100th carrier harmonic
FRONT_BAND = (1e4, 1e9)
SWING_VOLTS = 0.3  # differential input span of the large-signal sweep, each way
MISMATCH_UNITS = 40
LADDER_NETS = {"v1p": ("1", +1), "v1n": ("1", -1), "lp": ("L", +1), "ln": ("L", -1),
               "outp": ("2", +1), "outn": ("2", -1)}


@dataclass
class Unit:
    """One unit's differential two-port, currents into the unit, (p - n) / 2 per volt across the pins."""
    frequency: np.ndarray
    y11: np.ndarray
    y12: np.ndarray
    y21: np.ndarray
    y22: np.ndarray


@dataclass
class Transfer:
    """Differential output current against differential input voltage, from a DC sweep."""
    volts: np.ndarray
    amps: np.ndarray


@dataclass
class Attenuator:
    frequency: np.ndarray
    ratio: np.ndarray       # x over the drive, x open
    admittance: np.ndarray  # seen into x with the drive at rest
    unit_input: np.ndarray  # one unit's y11 on the same grid, for gm_in's load on x


# DECK PIECES

def _head(corner, title, klu):
    lines = [f"* {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"']
    # KLU is left out of every deck that runs .noise, because ngspice's noise analysis breaks with it
    if klu:
        lines.append(common.KLU.strip())
    lines += [common.RSHUNT.strip(), "", "* SUPPLY AND TRIM", "VA vdda 0 {vdd}"]
    return lines


def _trim(code):
    return [f"VT{bit} t{bit} 0 {{vddd*{level}}}" for bit, level in enumerate(common.code_bits(code))]


def _sweep(band, points_per_decade):
    return f"dec {points_per_decade} {band[0]:g} {band[1]:g}"


def _unit(name, inputs, outputs, bias=""):
    """A unit instance, its outputs' cmfb sensing the hold net so that its gates load no driven pin."""
    vbn, vbp, vbpc, vcm, hold = (f"{node}{bias}" for node in ("vbn", "vbp", "vbpc", "vcm", "hold"))
    return [f"X{name} {inputs[0]} {inputs[1]} {outputs[0]} {outputs[1]} cmc_{name} {vbn} {vbp} {vbpc} {vcm} t0 t1 t2 t3 vdda 0 gm_unit",
            f"XC{name} {hold} {hold} {vcm} cmc_{name} {vbn} vdda 0 cmfb"]


def _bias(suffix=""):
    """The bias at the trim code, with a buffered copy of its vcm (hold) that the held pins sit on."""
    return [f"XB{suffix} vbn{suffix} vbp{suffix} vbpc{suffix} vcm{suffix} t0 t1 t2 t3 vdda 0 bias",
            f"EH{suffix} hold{suffix} 0 vcm{suffix} 0 1"]


def _pair(name, node_p, node_n, hold, ac=None):
    if ac is None:
        return [f"V{name}P {node_p} {hold} 0", f"V{name}N {node_n} {hold} 0"]
    return [f"V{name}P {node_p} {hold} dc 0 ac {ac / 2:g}", f"V{name}N {node_n} {hold} dc 0 ac {ac / 2:g} 180"]


def _into(name):
    """Differential current from a source pair into the circuit, (p - n) / 2."""
    return f"(i(v{name}n)-i(v{name}p))/2"


def _out(name):
    """Differential current from the circuit into a source pair, (p - n) / 2."""
    return f"(i(v{name}p)-i(v{name}n))/2"


# UNIT, ATTENUATOR AND SWEEP

def unit_deck(corner, code, band=BAND, points_per_decade=POINTS_PER_DECADE, front_band=FRONT_BAND):
    source_ohms = 150
    lines = _head(corner, "almpi unit two-port, attenuator and large-signal transfer", klu=True)
    lines += ["VD vddd 0 {vddd}", *_trim(code), *_bias(), ""]

    lines += ["* FORWARD, INPUTS DRIVEN AND OUTPUTS HELD", *_pair("FI", "fip", "fin", "hold", ac=1),
              *_unit("F", ("fip", "fin"), ("fop", "fon")), *_pair("FO", "fop", "fon", "hold"), ""]
    lines += ["* REVERSE, OUTPUTS DRIVEN AND INPUTS HELD", *_pair("RI", "rip", "rin", "hold"),
              *_unit("R", ("rip", "rin"), ("rop", "ron")), *_pair("RO", "rop", "ron", "hold", ac=1), ""]
    lines += ["* LARGE SIGNAL", "VSW sw 0 dc 0", "ESP sip hold sw 0 0.5", "ESN sin hold sw 0 -0.5",
              *_unit("S", ("sip", "sin"), ("sop", "son")), *_pair("SO", "sop", "son", "hold"), ""]

    # the drive sits at vddd/2 on both sides, as the buffers' mean does in service
    lines += ["* ATTENUATOR, OPEN AT X",
              "VAP ap 0 dc {vddd/2} ac 0.5", "VAN an 0 dc {vddd/2} ac 0.5 180",
              f"RAP ap adp {source_ohms}", f"RAN an adn {source_ohms}", "XAO adp adn axp axn 0 atten",
              "RAXP axp 0 1e12", "RAXN axn 0 1e12",
              "* ATTENUATOR, DRIVEN AT X",
              "VBP bp 0 {vddd/2}", "VBN bn 0 {vddd/2}",
              f"RBP bp bdp {source_ohms}", f"RBN bn bdn {source_ohms}", "XAI bdp bdn bxp bxn 0 atten",
              "EBX bmid 0 bdp 0 1",
              *_pair("BX", "bxp", "bxn", "bmid", ac=1), ""]

    # the front end has a sweep of its own, so that the ladder's grid stays as it is
    lines += [".control", "set num_threads=1",
              f"ac {_sweep(band, points_per_decade)}",
              f"let y11={_into('fi')}", f"let y21={_into('fo')}",
              f"let y12={_into('ri')}", f"let y22={_into('ro')}",
              "wrdata unit_ac.txt y11 y12 y21 y22",
              f"ac {_sweep(front_band, points_per_decade)}",
              f"let y11={_into('fi')}", "let ratio=v(axp)-v(axn)", f"let yx={_into('bx')}",
              "wrdata front_ac.txt ratio yx y11",
              f"dc vsw {-SWING_VOLTS:g} {SWING_VOLTS:g} {SWING_VOLTS / 60:g}",
              f"let idiff={_out('so')}",
              "wrdata unit_dc.txt idiff", ".endc", ".end", ""]
    return "\n".join(lines)


def read_unit(folder):
    frequency, y11, y12, y21, y22 = measure.read_table(Path(folder) / "unit_ac.txt", 4, complex_values=True)
    front_frequency, ratio, yx, unit_input = measure.read_table(Path(folder) / "front_ac.txt", 3, complex_values=True)
    volts, amps = measure.read_table(Path(folder) / "unit_dc.txt", 1)
    return (Unit(frequency, y11, y12, y21, y22), Attenuator(front_frequency, ratio, yx, unit_input),
            Transfer(volts, amps))


# GYRATOR THREE-PORT

GYRATOR_PORTS = (("1", "g1p", "g1n"), ("L", "glp", "gln"), ("2", "g2p", "g2n"))


def _gyrator_circuit(corner, code, title):
    lines = _head(corner, title, klu=True)
    lines += ["VD vddd 0 {vddd}", *_trim(code), *_bias(), "",
              "* DEVICE UNDER TEST",
              "XG g1p g1n g2p g2n glp gln vcm vbn vbp vbpc t0 t1 t2 t3 cm1 cm2 cml cm1 cm2 cml vdda 0 gyrator",
              "", "* PORTS"]
    for node, plus, minus in GYRATOR_PORTS:
        lines += _pair(f"G{node}", plus, minus, "hold", ac=0)
    return lines


def gyrator_op_deck(corner, code, raw):
    """The gyrator three-port's operating point alone, written to an ASCII raw file for a nodeset."""
    lines = _gyrator_circuit(corner, code, "almpi gyrator operating point")
    lines += ["", ".control", "set num_threads=1", "op", "set filetype=ascii", f"write {raw} all", ".endc", ".end", ""]
    return "\n".join(lines)


def gyrator_deck(corner, code, band=BAND, points_per_decade=POINTS_PER_DECADE, nodeset=None):
    """The extracted gyrator with its own bias, every port held at vcm and driven in turn.

    ngspice solves each of the three AC runs' operating points from scratch, so a nodeset of the
    same circuit's operating point, if given, takes each from a few iterations.
    """
    lines = _gyrator_circuit(corner, code, "almpi gyrator three-port")
    if nodeset:
        lines.append(f'.include "{nodeset}"')
    lines += ["", ".control", "set num_threads=1"]
    for node, _, _ in GYRATOR_PORTS:
        for other, _, _ in GYRATOR_PORTS:
            level = 0.5 if other == node else 0
            lines += [f"alter @vg{other}p[acmag]={level:g}", f"alter @vg{other}n[acmag]={level:g}"]
        currents = " ".join(f"y{other}{node}" for other, _, _ in GYRATOR_PORTS)
        lines += [f"ac {_sweep(band, points_per_decade)}"]
        lines += [f"let y{other}{node}={_into('g' + other.lower())}" for other, _, _ in GYRATOR_PORTS]
        lines += [f"wrdata gyrator_{node}.txt {currents}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_gyrator(folder):
    """Admittance matrix of the gyrator, shape (frequencies, 3, 3), rows and columns 1, L, 2."""
    columns = []
    for node, _, _ in GYRATOR_PORTS:
        frequency, *currents = measure.read_table(Path(folder) / f"gyrator_{node}.txt", 3, complex_values=True)
        columns.append(np.stack(currents, axis=-1))
    return frequency, np.stack(columns, axis=-1)


# CAPACITORS

CAPACITOR = re.compile(r"(?im)^(X\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(cap_cmim|cparasitic)[ \t]+(.*)$")


def ladder_capacitors(texts):
    """Capacitors on the ladder nodes in the filter and the load, as (name, node, floating, model, parameters).

    A capacitor on other nets (the cmfb wires) carries only common mode, so it is left out.
    """
    found = []
    for text in texts:
        for name, first, second, model, parameters in CAPACITOR.findall(text):
            first, second = first.lower(), second.lower()
            ground = {"0", "vss"}
            if first in LADDER_NETS and second in LADDER_NETS:
                if LADDER_NETS[first][0] != LADDER_NETS[second][0] or LADDER_NETS[first][1] == LADDER_NETS[second][1]:
                    raise ValueError(f"{name} joins {first} and {second}, which the differential model does not hold")
                found.append((name, LADDER_NETS[first][0], True, model, parameters.strip()))
            elif first in LADDER_NETS and second in ground:
                found.append((name, LADDER_NETS[first][0], False, model, parameters.strip()))
            elif second in LADDER_NETS and first in ground:
                found.append((name, LADDER_NETS[second][0], False, model, parameters.strip()))
    if not found:
        raise ValueError("no capacitor on the ladder nodes")
    return found


def capacitor_deck(corner, capacitors, band=BAND, points_per_decade=POINTS_PER_DECADE):
    lines = _head(corner, "almpi ladder capacitors", klu=True)
    for index, (_, _, _, model, parameters) in enumerate(capacitors):
        lines += [f"VC{index} c{index} 0 dc 0 ac 1", f"XC{index} c{index} 0 {model} {parameters}"]
    names = " ".join(f"y{index}" for index in range(len(capacitors)))
    lines += [".control", "set num_threads=1", f"ac {_sweep(band, points_per_decade)}"]
    lines += [f"let y{index}=-i(vc{index})" for index in range(len(capacitors))]
    lines += [f"wrdata capacitors.txt {names}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_capacitors(folder, capacitors):
    """Differential admittance that the capacitors add to each node, (p - n) / 2 per volt across it."""
    frequency, *admittances = measure.read_table(Path(folder) / "capacitors.txt", len(capacitors), complex_values=True)
    nodes = {node: np.zeros(frequency.shape, dtype=complex) for node in ("1", "L", "2")}
    for (_, node, floating, _, _), admittance in zip(capacitors, admittances):
        # one grounded capacitor sees half the differential voltage on one side only
        nodes[node] += admittance if floating else admittance / 4
    return frequency, nodes


# NOISE

RPPD = re.compile(r"(?im)^(XR\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+(w=\S+)\s+(l=\S+)[ \t]*$")


def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise ValueError(f"no subcircuit {name}")
    return found.group(0)


def quiet_unit(netlist_text, resistances):
    """gm_unit with every rppd, its degeneration's and its input lag's, replaced by noiseless resistors of
    the same value."""
    degeneration = subcircuit(netlist_text, "degeneration")
    unit = subcircuit(netlist_text, "gm_unit")
    replaced = 0

    def swap(found):
        nonlocal replaced
        replaced += 1
        name, first, second, _, width, length = found.groups()
        return f"R{name[1:]} {first} {second} r={resistances[(width, length)]:.6g} noisy=0"

    degeneration = RPPD.sub(swap, degeneration)
    if replaced == 0:
        raise ValueError("the degeneration has no rppd to quieten")
    unit = RPPD.sub(swap, unit)
    degeneration = re.sub(r"(?im)^\.subckt\s+degeneration\b", ".subckt degeneration_quiet", degeneration)
    unit = re.sub(r"(?im)^\.subckt\s+gm_unit\b", ".subckt gm_unit_quiet", unit)
    unit = re.sub(r"(?im)\bdegeneration[ \t]*$", "degeneration_quiet", unit)
    return degeneration + "\n" + unit + "\n"


def resistor_geometries(netlist_text):
    found = RPPD.findall(subcircuit(netlist_text, "degeneration")) + RPPD.findall(subcircuit(netlist_text, "gm_unit"))
    return sorted({(width, length) for *_, width, length in found})


def resistance_deck(corner, geometries):
    """Each rppd of the degeneration alone, 0.1 V across it, to read its resistance at the corner."""
    lines = _head(corner, "almpi degeneration resistors", klu=False)
    for index, (width, length) in enumerate(geometries):
        lines += [f"VR{index} r{index} 0 0.1", f"XR{index} r{index} 0 0 rppd {width} {length}"]
    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(geometries)):
        lines += [f"let ohms=-0.1/i(vr{index})", f'echo "ohms{index} $&ohms"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def noise_deck(corner, code, quiet_cells="", band=(1e4, 4e7), points_per_decade=20):
    """Output noise current of one unit with its inputs held, and of the attenuator at x.

    A 1 V/A current-controlled source turns each output current into a voltage for .noise.
    """
    lines = _head(corner, "almpi unit and attenuator noise", klu=False)
    lines += [quiet_cells, "VD vddd 0 {vddd}", *_trim(code), *_bias(), "",
              "* UNIT", *_pair("NI", "nip", "nin", "hold", ac=1),
              *_unit("N", ("nip", "nin"), ("nop", "non")), *_pair("NO", "nop", "non", "hold"),
              "HNP snp 0 vnop 1", "HNN snn 0 vnon 1", ""]
    if quiet_cells:
        lines += ["* UNIT WITH NOISELESS DEGENERATION", *_pair("QI", "qip", "qin", "hold", ac=1),
                  "XQ qip qin qop qon cmc_q vbn vbp vbpc vcm t0 t1 t2 t3 vdda 0 gm_unit_quiet",
                  "XCQ hold hold vcm cmc_q vbn vdda 0 cmfb", *_pair("QO", "qop", "qon", "hold"),
                  "HQP sqp 0 vqop 1", "HQN sqn 0 vqon 1", ""]
    # the buffers' 150 ohm are noiseless, so the figure is the attenuator's own
    lines += ["* ATTENUATOR, DRIVE AT REST",
              "VAP ap 0 dc {vddd/2} ac 1", "VAN an 0 {vddd/2}",
              "RAP ap adp 150 noisy=0", "RAN an adn 150 noisy=0", "XAO adp adn axp axn 0 atten",
              "RAXP axp 0 1e12 noisy=0", "RAXN axn 0 1e12 noisy=0", ""]
    sweep = _sweep(band, points_per_decade)
    lines += [".control", "set num_threads=1",
              f"noise v(snp,snn) vnip {sweep}", "setplot noise1", "let unit=onoise_spectrum/2",
              "wrdata unit_noise.txt unit"]
    if quiet_cells:
        lines += [f"noise v(sqp,sqn) vqip {sweep}", "setplot noise3", "let quiet=onoise_spectrum/2",
                  "wrdata quiet_noise.txt quiet"]
    # every noise run leaves two plots, the spectrum first
    lines += [f"noise v(axp,axn) vap {sweep}", f"setplot noise{5 if quiet_cells else 3}",
              "let atten=onoise_spectrum", "wrdata atten_noise.txt atten", ".endc", ".end", ""]
    return "\n".join(lines)


def read_noise(folder, quiet=False):
    """Densities over frequency: unit output current (A/rtHz), attenuator voltage at x (V/rtHz)."""
    frequency, unit = measure.read_table(Path(folder) / "unit_noise.txt", 1)
    _, atten = measure.read_table(Path(folder) / "atten_noise.txt", 1)
    result = {"frequency": frequency, "unit": unit, "atten": atten}
    if quiet:
        result["quiet"] = measure.read_table(Path(folder) / "quiet_noise.txt", 1)[1]
    return result


# MISMATCH

def mismatch_deck(corner, code, count=MISMATCH_UNITS):
    """Units sharing one bias, and units each with a bias of its own, at 4 MHz.

    The shared set gives the part of each unit's gm error that is its own; the separate set adds the
    bias, which every unit of a filter shares.
    """
    lines = _head(corner, "almpi unit gm mismatch", klu=True)
    lines += ["VD vddd 0 {vddd}", *_trim(code), *_bias(), ""]
    shared, separate = [], []
    lines.append("* SHARED BIAS")
    for index in range(count):
        lines += [*_pair(f"SI{index}", f"sip{index}", f"sin{index}", "hold", ac=1),
                  *_unit(f"S{index}", (f"sip{index}", f"sin{index}"), (f"sop{index}", f"son{index}")),
                  *_pair(f"SO{index}", f"sop{index}", f"son{index}", "hold")]
        shared.append(f"gs{index}")
    lines.append("* OWN BIAS")
    for index in range(count):
        suffix = f"_{index}"
        lines += [*_bias(suffix),
                  *_pair(f"OI{index}", f"oip{index}", f"oin{index}", f"hold{suffix}", ac=1),
                  *_unit(f"O{index}", (f"oip{index}", f"oin{index}"), (f"oop{index}", f"oon{index}"), bias=suffix),
                  *_pair(f"OO{index}", f"oop{index}", f"oon{index}", f"hold{suffix}")]
        separate.append(f"go{index}")
    lines += [".control", "set num_threads=1", "ac lin 1 4meg 4meg"]
    lines += [f"let gs{index}={_out(f'so{index}')}" for index in range(count)]
    lines += [f"let go{index}={_out(f'oo{index}')}" for index in range(count)]
    lines += [f"wrdata mismatch_shared.txt {' '.join(shared)}", f"wrdata mismatch_own.txt {' '.join(separate)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_mismatch(folder, count=MISMATCH_UNITS):
    """Relative sigma of a unit's own gm error and of the bias's share, common to every unit."""
    _, *shared = measure.read_table(Path(folder) / "mismatch_shared.txt", count, complex_values=True)
    _, *own = measure.read_table(Path(folder) / "mismatch_own.txt", count, complex_values=True)
    shared = np.abs(np.array([value[0] for value in shared]))
    own = np.abs(np.array([value[0] for value in own]))
    unit_sigma = float(np.std(shared, ddof=1) / np.mean(shared))
    total_sigma = float(np.std(own, ddof=1) / np.mean(own))
    return unit_sigma, float(np.sqrt(max(total_sigma**2 - unit_sigma**2, 0.0))), total_sigma
