import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def run_startup(folder, bias_text, ramp_us):
    """The start-up deck at typical, with the given bias netlist, and its settle_us."""
    (folder / "bias.spice").write_text(bias_text)
    osdi = "\n".join(f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi")))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\n{osdi}\n")
    deck = (ROOT / "benches/startup.sp").read_text()
    head, body = deck.split("\n", 1)
    models = "\n".join(f".lib {MODELS}/models/corner{part}.lib {section}"
                       for part, section in (("MOSlv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ")))
    deck = "\n".join([head, models, f'.include "{ROOT}/cells/degeneration.spice"', '.include "bias.spice"',
                      ".param vdd=1.2", ".option method=gear reltol=1e-4", body])
    deck = deck.replace(".param ramp_us=0.1", f".param ramp_us={ramp_us}")
    (folder / "startup.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "startup.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    found = re.findall(r"(?m)^settle_us = (\S+)", done.stdout)
    assert len(found) == 1, done.stdout[-2000:]
    return float(found[0])


@pytest.mark.parametrize("ramp_us", [0.1, 100])
def test_live_bias_settles(tmp_path, ramp_us):
    settle = run_startup(tmp_path, (ROOT / "cells/bias.spice").read_text(), ramp_us)
    assert 0 <= settle < 10


def test_dead_core_reads_as_not_started(tmp_path):
    # with the reference resistor gone the core can carry no current in either copy
    text = (ROOT / "cells/bias.spice").read_text()
    dead = re.sub(r"(?m)^XD1 .*$", "", text)
    assert dead != text
    assert run_startup(tmp_path, dead, 0.1) == 1000
