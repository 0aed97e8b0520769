import importlib.util
import json
import sys
from pathlib import Path

NETLIST_SCRIPT = Path(__file__).resolve().parent.parent / "netlist.py"
TOP = "trim_latch"


def main(source, target):
    spec = importlib.util.spec_from_file_location("trim_latch_netlist", NETLIST_SCRIPT)
    netlist = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(netlist)

    design = json.loads(Path(source).read_text())
    if TOP not in design["modules"]:
        raise SystemExit(f"fold_resets.py: module {TOP} missing from {source}")
    folded = netlist.fold_latch_resets(design["modules"][TOP])
    if folded == 0:
        raise SystemExit(f"fold_resets.py: no latch reset to fold in {source}")
    design["modules"] = {TOP: design["modules"][TOP]}
    Path(target).write_text(json.dumps(design))
    print(f"fold_resets.py: {folded} latch resets moved onto the latch")


if __name__ == "__main__":
    main(*sys.argv[1:])
