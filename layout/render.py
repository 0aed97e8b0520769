import argparse
import json
import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def render(name, pcell, params, path):
    layout = pya.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None or device.bbox().empty():
        raise SystemExit(f"render: {pcell} {params} gave no cell")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(path)


def main():
    parser = argparse.ArgumentParser(description="render the kit's PCells listed in a JSON file, one GDS each")
    parser.add_argument("listing", help="JSON list of {name, pcell, params}")
    parser.add_argument("folder", help="folder for NAME.gds")
    args = parser.parse_args()
    with open(args.listing) as handle:
        devices = json.load(handle)
    for device in devices:
        render(device["name"], device["pcell"], device["params"], os.path.join(args.folder, device["name"] + ".gds"))


if __name__ == "__main__":
    main()
