import math
import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from benches import measure

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 4.0e6
# The peak falls about 5.7 % from 27 C to 125 C and rises about 1.5 % at -40 C with the code held,
# so the search at 27 C aims 1.5 % high to centre that drift in the specification's window.
SEARCH_TARGET_HZ = 4.06e6
SEARCH_TEMP = 27
SEARCH_VDD = 1.2
SOURCE_OHMS = 150  # output resistance of each carrier buffer
# KLU solves the extracted gyrator in about two thirds of the time. It breaks .noise, so it stays
# out of ac_circuit and goes only into decks that run op, ac and tran.
KLU = ".option klu\n"
# 10 GOhm shunts on every node hold the open middle pieces of the trim legs and let the operating point
# converge at every corner with mismatch; benches/trim.sp, a plain deck, writes the same line
RSHUNT = ".option rshunt=1e10\n"
# a missing vector is only a warning in ngspice, and the run goes on with nothing in its place
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|undefined parameter|could not find|too (few|many) parameters|"
                    r"warning from checkvalid|no such vector")


# SIGNOFF ENVIRONMENT

@dataclass
class Corner:
    name: str
    vdd: float
    vddd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    seed: str


def corner_from_environment():
    """The corner that signoff passes to a command bench. A missing variable is an error."""
    try:
        values = {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("corner", "vdd", "vddd", "temp", "header", "netlist", "dir")}
    except KeyError as missing:
        raise SystemExit(f"{missing.args[0]} is not set: run this bench through signoff") from None
    return Corner(values["corner"], float(values["vdd"]), float(values["vddd"]), float(values["temp"]),
                  Path(values["header"]), Path(values["netlist"]), Path(values["dir"]), os.environ.get("SIGNOFF_SEED", ""))


def is_mismatch(header):
    """True for a header that loads the kit's mismatch sections, as a sample's does."""
    return re.search(r"(?m)^\.lib \S+ \w+_mismatch\s*$", Path(header).read_text()) is not None


def search_header(corner):
    """The corner's header at 27 C and 1.2 V, with mismatch sections swapped for the plain ones."""
    text = corner.header.read_text()
    if not re.search(r"(?m)^\.temp ", text) or not re.search(r"(?m)^\.param vdd=", text):
        raise SystemExit(f"{corner.header} has no .temp or .param vdd line")
    text = re.sub(r"(?m)^\.temp .*$", f".temp {SEARCH_TEMP}", nominal_text(corner.header))
    text = re.sub(r"(?m)^\.param (vdd|vddd)=.*$", rf".param \1={SEARCH_VDD}", text)
    path = corner.folder / "search_header.spice"
    path.write_text(text)
    return path


def nominal_text(header):
    """A header's text with mismatch sections swapped for the plain ones and the seed dropped, which
    nothing draws from on the plain models."""
    text = re.sub(r"(?m)^(\.lib \S+ \w+?)_mismatch\s*$", r"\1", Path(header).read_text())
    return re.sub(r"(?m)^(\.options?\b.*?)\s+seed=\S+", r"\1", text)


# NGSPICE

def deck_start(title, corner, *cells):
    """A transient deck's title line and includes: the corner's models and cells, the filter and any
    further cells of the top level, with the shunt and KLU options."""
    files = [corner.header, corner.netlist, ROOT / "cells" / "filter.spice", *(ROOT / "cells" / f"{cell}.spice" for cell in cells)]
    return f"* {title}\n" + "".join(f'.include "{path}"\n' for path in files) + RSHUNT + KLU


def run(deck, folder, name):
    """Run one ngspice deck and return its log. Any error line or a non-zero exit stops the bench."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    return checked_log(path, log, done.returncode)


def checked_log(path, log, returncode):
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {returncode}"
        raise SystemExit(f"ngspice failed in {path.name}: {reason}; see {log}")
    return text


class Session:
    """One ngspice run that is given its control lines while it runs, so that a search can choose its
    next step from what the last one wrote without parsing the circuit again.

    Each step ends by writing a marker file, which is awaited. The log is checked as a batch run's
    is when the run is closed, so nothing read from a run with an error line leaves the block.
    """

    POLL_SECONDS = 0.05

    def __init__(self, circuit, folder, name):
        self.folder = Path(folder)
        self.path = self.folder / f"{name}.sp"
        self.log = self.folder / f"{name}.log"
        self.path.write_text(circuit + ".control\nset num_threads=1\nset noaskquit\nset filetype=ascii\n.endc\n.end\n")
        self.steps = 0
        self.stream = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=self.stream, stderr=subprocess.STDOUT, text=True)

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.stream.close()
        return False

    def step(self, lines):
        """Send control lines and wait until ngspice has run them."""
        self.steps += 1
        marker = self.folder / f"{self.path.stem}.step{self.steps}"
        marker.unlink(missing_ok=True)
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {self.steps} > {marker.name}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SystemExit(f"ngspice stopped before step {self.steps} of {self.path.name}; see {self.log}") from None
        while not marker.exists():
            if self.process.poll() is not None:
                raise SystemExit(f"ngspice stopped in step {self.steps} of {self.path.name}; see {self.log}")
            time.sleep(self.POLL_SECONDS)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        returncode = self.process.wait()
        self.stream.close()
        return checked_log(self.path, self.log, returncode)


def echoed(log, name):
    """The number that a deck printed with echo "NAME value"; exactly one such line must exist."""
    found = re.findall(rf"(?m)^{re.escape(name)} (\S+)\s*$", log)
    if len(found) != 1:
        raise SystemExit(f"expected one line '{name} value' in the ngspice log, found {len(found)}")
    return float(found[0])


def code_bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} is outside 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


def bias_vcm(corner, code):
    """vcm of the bias alone, with the held code and no attenuator current."""
    bits = code_bits(code)
    deck = f"""* almpi bias alone
.include "{corner.header}"
.include "{corner.netlist}"
VA vdda 0 {{vdd}}
{chr(10).join(f"VT{bit} t{bit} 0 {{vddd*{level}}}" for bit, level in enumerate(bits))}
XB vbn vbp vbpc vcm t0 t1 t2 t3 vdda 0 bias
.control
set num_threads=1
op
let level=v(vcm)
echo "vcm_free $&level"
.endc
.end
"""
    return echoed(run(deck, corner.folder, "bias"), "vcm_free")


# AC NETLIST

def ac_circuit(header, netlist, vdda, vddd):
    """Attenuator, bias, trim latch and filter, driven at the buffer outputs.

    Both buffer outputs sit at vddd/2, their mean in service, so x sits at its service common mode
    and carries no differential DC.
    """
    return f"""* almpi small-signal
.include "{header}"
.include "{netlist}"
.include "{ROOT}/cells/filter.spice"
.param vdda_volts={vdda} vddd_volts={vddd} code=8 source_ohms={SOURCE_OHMS}
{RSHUNT}.param bit0='code-2*floor(code/2)' bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)' bit3='floor(code/8)'

* SUPPLIES
VA vdda 0 {{vdda_volts}}
VD vddd 0 {{vddd_volts}}

* CARRIER DRIVE
* the buffers' output resistance, with the differential test signal on top of vddd/2
VP dps 0 dc {{vddd_volts/2}} ac 0.5
VN dns 0 dc {{vddd_volts/2}} ac 0.5 180
RP dps dp {{source_ohms}}
RN dns dn {{source_ohms}}

* TRIM PINS
* transparent latch, so the pin code reaches the trim at DC
VRST rst_pin 0 {{vddd_volts}}
VLOAD load_pin 0 {{vddd_volts}}
V0 code0_pin 0 {{vddd_volts*bit0}}
V1 code1_pin 0 {{vddd_volts*bit1}}
V2 code2_pin 0 {{vddd_volts*bit2}}
V3 code3_pin 0 {{vddd_volts*bit3}}
RRST rst_pin rst_n 1k
RLOAD load_pin trim_load 1k
R0 code0_pin code0 1k
R1 code1_pin code1 1k
R2 code2_pin code2 1k
R3 code3_pin code3 1k

* DEVICE UNDER TEST
XA dp dn xp xn 0 atten
XT rst_n trim_load code0 code1 code2 code3 t0 t1 t2 t3 vddd 0 trim_latch
XB vbn vbp vbpc vcm t0 t1 t2 t3 vdda 0 bias
XF xp xn outp outn vcm vbn vbp vbpc t0 t1 t2 t3 vdda 0 filter

* COIL-DRIVER INPUT
XLP outp 0 cap_cmim w=25.8u l=25.8u
XLN outn 0 cap_cmim w=25.8u l=25.8u
"""


def select_code(code, vddd):
    """Control lines that set the trim pins to a code. No reset follows, so the circuit is not parsed
    again and its .nodeset lines still hold."""
    return [f"alter v{bit} dc={vddd * level:g}" for bit, level in enumerate(code_bits(code))]


def operating_point(circuit, folder, code, vddd, name):
    """Run one operating point of a circuit at a code and return a .nodeset file of its node voltages.

    ngspice starts every analysis from a cold operating point, even after one at the same code, which
    takes the extracted gyrator 600 to 900 iterations of gmin stepping. From these node voltages it takes
    a few, and a nodeset is released once the solution converges, so the answer is unchanged.
    """
    deck = circuit + KLU
    deck += ".control\nset num_threads=1\n" + "\n".join(select_code(code, vddd))
    deck += f"\nop\nset filetype=ascii\nwrite {name}.raw all\n.endc\n.end\n"
    run(deck, folder, name)
    return write_nodeset(Path(folder) / f"{name}.raw", Path(folder) / f"{name}_nodeset.spice")


def write_nodeset(raw, path):
    path.write_text(nodeset_text(node_voltages(raw)))
    return path


def nodeset_text(voltages):
    return "".join(f".nodeset v({node})={value:.9g}\n" for node, value in voltages)


def node_voltages(raw):
    """(node, volts) of every circuit node in an ASCII operating-point file, device-internal nodes left out."""
    lines = Path(raw).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at, values_at = lines.index("Variables:") + 1, lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise SystemExit(f"{raw} is not an ASCII operating-point file") from None
    names = [lines[names_at + index].split() for index in range(count)]
    values = lines[values_at:values_at + count]
    if len(values) != count or any(len(fields) != 3 for fields in names):
        raise SystemExit(f"{raw} has {len(values)} values for {count} variables")
    values[0] = values[0].split()[-1]
    voltages = []
    for (_, name, kind), value in zip(names, values):
        if kind != "voltage" or "#" in name:
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        voltages.append((node, float(value)))
    if not voltages:
        raise SystemExit(f"{raw} holds no node voltage")
    return voltages


def code_peak(session, code, start=1.5e6, stop=7e6):
    """Peak frequency of one code, run in a search session at the header's corner.

    Every plot is dropped first, so an analysis that fails leaves no vectors for wrdata to write.
    """
    session.step(["destroy all", *select_code(code, SEARCH_VDD), f"ac dec 100 {start:g} {stop:g}",
                  "let gain=db((v(outp)-v(outn))/(v(xp)-v(xn)))", f"wrdata code{code}.txt gain"])
    try:
        freq, gain = measure.read_table(session.folder / f"code{code}.txt", 1)
    except OSError:
        raise SystemExit(f"code {code} wrote no sweep in {session.path.name}; see {session.log}") from None
    return measure.peak(freq, gain)[0]


def bracket(peaks, target):
    """The run codes next to the target, (low, high), or None for an end code that the target lies beyond."""
    codes = sorted(peaks)
    below = [code for code in codes if peaks[code] < target]
    above = [code for code in codes if peaks[code] >= target]
    if not below or not above:
        return None
    return below[-1], above[0]


def next_round(peaks, target):
    """The next anchor and the codes to run with it, or None once the target lies between two adjacent
    codes or beyond an end code.

    The anchor is read off the two codes around the target, as the peak goes about as the log of the
    code's gm.
    """
    around = bracket(peaks, target)
    if around is None or around[1] - around[0] == 1:
        return None
    low, high = around
    share = math.log(target / peaks[low]) / math.log(peaks[high] / peaks[low])
    anchor = min(max(round(low + share * (high - low)), low + 1), high - 1)
    return anchor, [code for code in (anchor - 1, anchor, anchor + 1) if low < code < high]


def search_code(corner):
    """The code whose peak is nearest the search target at the corner's process, 27 C and 1.2 V, on the
    plain models, with the peaks that were run."""
    return run_search(corner, search_header(corner))


def run_search(corner, header):
    """The search itself. The end codes are run first, each from a cold operating point. Each later
    round runs an anchor and its neighbours from the anchor's operating point, which is taken at the end
    of the round before, in the same ngspice run, to save loading the circuit once more.
    """
    circuit = ac_circuit(header, corner.netlist, SEARCH_VDD, SEARCH_VDD) + KLU
    peaks, codes, start, name = {}, [0, 15], None, "search_ends"
    while True:
        deck = circuit + (f'.include "{start}"\n' if start else "")
        with Session(deck, corner.folder, name) as session:
            for code in codes:
                peaks[code] = code_peak(session, code)
            following = next_round(peaks, SEARCH_TARGET_HZ)
            if following is not None:
                anchor, codes = following
                session.step(["destroy all", *select_code(anchor, SEARCH_VDD), "op", f"write search_op{anchor}.raw all"])
        if following is None:
            return measure.nearest_code(peaks, SEARCH_TARGET_HZ), peaks
        start = write_nodeset(corner.folder / f"search_op{anchor}.raw", corner.folder / f"search_op{anchor}_nodeset.spice")
        name = f"search{anchor}"
