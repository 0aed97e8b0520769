import math
import re

import numpy as np

from benches import common, measure
from benches.headroom import connections

# figure suffix, load-gate port and cmfb output port of the gyrator
LOOPS = (("1", "cm1", "cm1_fb"), ("l", "cml", "cml_fb"), ("2", "cm2", "cm2_fb"))
SWEEP = "ac dec 40 1 2g"
# ngspice's notes on stderr can split a line of stdout, so echoed figures go to a file
RESULTS = "cmloop.txt"


# LOOP GAIN

def double_injection(gate_voltage, source_current):
    """Loop gain T of a loop opened by a series source from the cmfb side to the gate side.

    gate_voltage is v(gate) with 1 V in the series source, source_current is its current
    (cmfb side to gate side) with 1 A injected into the gate side. Both sides keep their own
    impedance, so T holds however the two compare. This is the general double injection of
    R. D. Middlebrook, "Measurement of loop gain in feedback systems", Int. J. Electronics 38 (1975),
    with Tv and Ti formed from the two runs. T is positive at low frequency for negative feedback.
    """
    gate_voltage = np.asarray(gate_voltage, dtype=complex)
    source_current = np.asarray(source_current, dtype=complex)
    if gate_voltage.shape != source_current.shape or gate_voltage.ndim != 1 or gate_voltage.size == 0:
        raise ValueError("the two runs must be 1-D and of equal length")
    if not (np.all(np.isfinite(gate_voltage)) and np.all(np.isfinite(source_current))):
        raise ValueError("non-finite sample")
    if np.any(gate_voltage == 0) or np.any(source_current == -1):
        raise ValueError("degenerate injection run")
    voltage_ratio = -(gate_voltage + 1) / gate_voltage
    current_ratio = -source_current / (source_current + 1)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(freq, gain):
    """Phase margin (deg), unity-gain frequency (Hz) and low-frequency gain (dB) of loop gain T.

    T is positive at low frequency for negative feedback. The phase is unwrapped from the lowest
    frequency, the margin at each 0 dB crossing is 180 deg less the magnitude of that phase (how
    far T passes from -1, negative once it has gone round), and the least is taken.
    A loop with no gain, or whose low-frequency return is positive with lagging phase (a stable
    circuit with positive feedback), reads as -180 deg with no unity-gain frequency.
    A positive return whose phase leads comes from a right-half-plane pole of the opened circuit,
    which the closed loop takes round -1 once, so its phase starts from -180 deg.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise ValueError("freq and gain must be 1-D, of equal length, with at least 2 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))) or np.any(gain == 0):
        raise ValueError("non-finite or zero sample")
    if freq[0] <= 0 or not np.all(np.diff(freq) > 0):
        raise ValueError("frequencies must be positive and increasing")

    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if phase[0] > 90 or level[0] <= 0:
        return -180.0, None, float(level[0])

    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    if crossings.size == 0:
        raise ValueError(f"loop gain still {level[-1]:.1f} dB at {freq[-1]:.3g} Hz, the sweep ends above crossover")
    log_freq = np.log10(freq)
    margins, falling = [], []
    for index in crossings:
        share = level[index] / (level[index] - level[index + 1])
        at = 10 ** (log_freq[index] + share * (log_freq[index + 1] - log_freq[index]))
        margins.append(180 - abs(phase[index] + share * (phase[index + 1] - phase[index])))
        if level[index + 1] < level[index]:
            falling.append(at)
    return float(min(margins)), float(max(falling)) if falling else None, float(level[0])


# NETLIST

def port_list(netlist_text, cell):
    """Ports of a subcircuit; every copy of it in the netlist must agree."""
    found = re.findall(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", netlist_text)
    if not found:
        raise ValueError(f"no .subckt {cell} in the netlist")
    lists = {tuple(line.split()) for line in found}
    if len(lists) != 1:
        raise ValueError(f".subckt {cell} is defined with different ports")
    return list(lists.pop())


def open_joins(filter_text, ports):
    """The filter with each cmfb join of the gyrator cut, and a zero source pair placed in the cut.

    Every join is opened at once: with the injection sources at zero the circuit is the joined
    filter, so one operating point serves all three loops and each is driven in turn.
    """
    lines = filter_text.splitlines()
    instances = [index for index, line in enumerate(lines)
                 if line.split() and line.split()[0].upper().startswith("X") and line.split()[-1] == "gyrator"]
    if len(instances) != 1:
        raise ValueError(f"expected one gyrator instance in the filter, found {len(instances)}")
    index = instances[0]
    fields = lines[index].split()
    nets = fields[1:-1]
    if len(nets) != len(ports):
        raise ValueError(f"gyrator instance has {len(nets)} nets, the cell {len(ports)} ports")

    sources = ["* CMFB JOINS OPENED"]
    for suffix, gate, output in LOOPS:
        if gate not in ports or output not in ports:
            raise ValueError(f"gyrator has no port {gate} or {output}")
        gate_net, output_net = nets[ports.index(gate)], nets[ports.index(output)]
        if gate_net != output_net:
            raise ValueError(f"{output} is not joined to {gate} in the filter ({output_net}, {gate_net})")
        nets[ports.index(output)] = f"{gate_net}_open"
        sources += [f"VJ{suffix} {gate_net}_open {gate_net} dc 0 ac 0",
                    f"IJ{suffix} 0 {gate_net} dc 0 ac 0"]
    lines[index] = " ".join([fields[0], *nets, fields[-1]])

    ends = [number for number, line in enumerate(lines) if re.match(r"(?i)^\.ends\b", line)]
    if len(ends) != 1:
        raise ValueError("expected one .ends in the filter")
    lines[ends[0]:ends[0]] = sources + [""]
    return "\n".join(lines) + "\n", {suffix: nets[ports.index(gate)] for suffix, gate, _ in LOOPS}


def open_circuit(corner, filter_path, filter_ports):
    circuit = common.ac_circuit(corner.header, corner.netlist, "{vdd}", "{vddd}")
    joined = f'.include "{common.ROOT}/cells/filter.spice"'
    if circuit.count(joined) != 1:
        raise SystemExit("the ac circuit no longer includes cells/filter.spice once")
    circuit = circuit.replace(joined, f'.include "{filter_path}"')
    name, nets = connections(circuit, "filter", filter_ports)
    return circuit, name, nets


def deck(circuit, name, nets, gates, nodeset):
    # the carrier's differential test signal is off, so only the injection drives the circuit
    # node common modes are taken against the net on the filter's vcm port
    lines = ["alter vp acmag=0", "alter vn acmag=0", "op",
             f"let node1=(v({name}.v1p)+v({name}.v1n))/2-v({nets['vcm']})",
             f"let nodel=(v({name}.lp)+v({name}.ln))/2-v({nets['vcm']})",
             f"let node2=(v({nets['outp']})+v({nets['outn']}))/2-v({nets['vcm']})"]
    lines += [f'echo "{node}_cm $&{node}" >> {RESULTS}' for node in ("node1", "nodel", "node2")]
    for suffix, _, _ in LOOPS:
        lines += [f"alter @v.{name}.vj{suffix}[acmag]=1", SWEEP, f"let gate=v({name}.{gates[suffix]})",
                  f"wrdata loop{suffix}_v.txt gate", f"alter @v.{name}.vj{suffix}[acmag]=0",
                  f"alter @i.{name}.ij{suffix}[acmag]=1", SWEEP, f"let current=i(v.{name}.vj{suffix})",
                  f"wrdata loop{suffix}_i.txt current", f"alter @i.{name}.ij{suffix}[acmag]=0"]
    deck = circuit + common.KLU + f'.include "{nodeset}"\n'
    return deck + ".control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n.end\n"


def main():
    corner = common.corner_from_environment()
    ports = port_list(corner.netlist.read_text(errors="replace"), "gyrator")
    filter_text = (common.ROOT / "cells/filter.spice").read_text()
    filter_ports = port_list(filter_text, "filter")
    text, gates = open_joins(filter_text, ports)
    filter_path = corner.folder / "filter_open.spice"
    filter_path.write_text(text)
    results = corner.folder / RESULTS
    results.unlink(missing_ok=True)
    circuit, name, nets = open_circuit(corner, filter_path, filter_ports)
    start = common.operating_point(circuit, corner.folder, 8, corner.vddd, "cmloop_op")
    common.run(deck(circuit, name, nets, gates, start), corner.folder, "cmloop")
    log = results.read_text()

    # OPERATING POINT
    for name in ("node1", "nodel", "node2"):
        print(f"{name}_cm_mv = {1000 * common.echoed(log, name + '_cm'):.2f}")

    # MARGINS
    for suffix, _, _ in LOOPS:
        freq, gate_voltage = measure.read_table(corner.folder / f"loop{suffix}_v.txt", 1, complex_values=True)
        freq_i, source_current = measure.read_table(corner.folder / f"loop{suffix}_i.txt", 1, complex_values=True)
        if not np.array_equal(freq.real, freq_i.real):
            raise SystemExit(f"loop {suffix}: the two runs have different frequencies")
        phase_margin, unity, low = margin(freq.real, double_injection(gate_voltage, source_current))
        print(f"dc{suffix}_db = {low:.2f}")
        low_gain = double_injection(gate_voltage[:1], source_current[:1])[0]
        if low_gain.real < 0:
            print(f"loop {suffix} returns positive feedback at {freq.real[0]:.3g} Hz (phase {np.degrees(np.angle(low_gain)):.3f} deg)")
        if unity is None:
            print(f"loop {suffix} holds no margin: no gain, or positive feedback with lagging phase")
        else:
            print(f"ugf{suffix}_mhz = {unity / 1e6:.3f}")
        print(f"pm{suffix}_deg = {phase_margin:.2f}")
        if not math.isfinite(phase_margin):
            raise SystemExit(f"loop {suffix}: no phase margin")


if __name__ == "__main__":
    main()
