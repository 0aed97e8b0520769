import dataclasses
import os
import pickle
import re
import sys
from pathlib import Path

import numpy as np

from benches import common, measure
from design import pi
from model import blocks, build
from model import ladder as ladders

NOISE_BAND = (3.5e6, 4.5e6)
RECORD = "ALMPI_MODEL_RECORD"  # model.records sets it to one of RECORDS
RECORDS = ("yield", "sweep", "noise", "attribution")


# BLOCK RUNS

def unit_and_front(corner, code, band=blocks.BAND, points=blocks.POINTS_PER_DECADE):
    common.run(blocks.unit_deck(corner, code, band, points), corner.folder, "unit")
    unit, attenuator, transfer = blocks.read_unit(corner.folder)
    load = pi.UNITS["gm_in"] * attenuator.unit_input
    front = build.FrontEnd(attenuator.frequency, attenuator.ratio, attenuator.admittance, load)
    return unit, front, transfer


def gyrator(corner, code, band=blocks.BAND, points=blocks.POINTS_PER_DECADE):
    common.run(blocks.gyrator_op_deck(corner, code, "gyrator_op.raw"), corner.folder, "gyrator_op")
    start = common.write_nodeset(corner.folder / "gyrator_op.raw", corner.folder / "gyrator_op_nodeset.spice")
    common.run(blocks.gyrator_deck(corner, code, band, points, start), corner.folder, "gyrator")
    return blocks.read_gyrator(corner.folder)


def capacitors(corner, band=blocks.BAND, points=blocks.POINTS_PER_DECADE):
    texts = [(common.ROOT / "cells" / "filter.spice").read_text(), common.ac_circuit("header", "netlist", 0, 0)]
    found = blocks.ladder_capacitors(texts)
    common.run(blocks.capacitor_deck(corner, found, band, points), corner.folder, "capacitors")
    return blocks.read_capacitors(corner.folder, found)


def noise(corner, code, band=(1e4, 4e7), points=20):
    """Unit and attenuator noise, and the unit again with a noiseless degeneration."""
    text = corner.netlist.read_text()
    geometries = blocks.resistor_geometries(text)
    log = common.run(blocks.resistance_deck(corner, geometries), corner.folder, "resistors")
    resistances = {geometry: common.echoed(log, f"ohms{index}") for index, geometry in enumerate(geometries)}
    quiet = blocks.quiet_unit(text, resistances)
    common.run(blocks.noise_deck(corner, code, quiet, band, points), corner.folder, "noise")
    return blocks.read_noise(corner.folder, quiet=True)


def mismatch(corner, code):
    common.run(blocks.mismatch_deck(corner, code), corner.folder, "mismatch")
    return blocks.read_mismatch(corner.folder)


def model_of(corner, code, band=blocks.BAND, points=blocks.POINTS_PER_DECADE):
    unit, front, transfer = unit_and_front(corner, code, band, points)
    ladder = build.from_blocks(unit, gyrator(corner, code, band, points), capacitors(corner, band, points))
    return ladder, unit, front, transfer


# TRANSISTORS

def transistor_peak(corner, code):
    lines = [*common.select_code(code, corner.vddd), "ac dec 100 1meg 20meg",
             "let gain=db((v(outp)-v(outn))/(v(xp)-v(xn)))", "wrdata filter.txt gain"]
    deck = common.ac_circuit(corner.header, corner.netlist, "{vdd}", "{vddd}") + common.KLU
    deck += ".control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n.end\n"
    common.run(deck, corner.folder, "filter")
    freq, gain = measure.read_table(corner.folder / "filter.txt", 1)
    return measure.peak(freq, gain)[0]


def main():
    corner = common.corner_from_environment()
    kind = os.environ.get(RECORD)
    if kind and kind not in RECORDS:
        sys.exit(f"{RECORD}={kind} is none of {', '.join(RECORDS)}")
    code, _ = common.search_code(corner)

    # MODEL FROM BLOCKS
    ladder, unit, front, transfer = model_of(corner, code)
    peak_hz, loss_db, atten12_db = (float(value) for value in ladders.figures(ladder))
    densities = noise(corner, code)
    unit_density = np.interp(np.log10(ladder.frequency), np.log10(densities["frequency"]), densities["unit"])
    x_density = np.interp(np.log10(ladder.frequency), np.log10(densities["frequency"]), densities["atten"])
    output = ladders.output_noise(ladder, unit_density, x_density * np.abs(front.share_at_x(ladder.frequency)))
    band_uv = 1e6 * ladders.integrated(ladder.frequency, output, *NOISE_BAND)
    at_4 = int(np.argmin(np.abs(ladder.frequency - 4e6)))
    quiet_share = 100 * (1 - (densities["quiet"] / densities["unit"]) ** 2)
    noise_4 = int(np.argmin(np.abs(densities["frequency"] - 4e6)))
    if not quiet_share[noise_4] > 0:
        sys.exit("the unit's noise did not fall with its rppd made noiseless, so .noise does not see rppd")

    # TRANSISTORS
    reference_hz = transistor_peak(corner, code)

    print(f"code = {code}")
    print(f"gm_unit_us = {1e6 * abs(unit.y21[at_4]):.4f}")
    print(f"gm_phase_deg = {np.degrees(np.angle(-unit.y21[at_4])):.4f}")
    for group in ladder.groups:
        if group.name in build.GYRATOR_GROUPS:
            print(f"gm_{group.name.lower()}_us = {1e6 * abs(group.gm[at_4]):.4f}")
    print(f"unit_noise_pa = {1e12 * densities['unit'][noise_4]:.4f}")
    print(f"rppd_noise_pct = {quiet_share[noise_4]:.3f}")
    print(f"noise_band_uv = {band_uv:.4f}")
    print(f"peak_mhz = {peak_hz / 1e6:.5f}")
    print(f"loss_db = {loss_db:.4f}")
    print(f"atten12_db = {atten12_db:.4f}")
    print(f"transistor_peak_mhz = {reference_hz / 1e6:.5f}")
    print(f"peak_err_pct = {100 * (peak_hz / reference_hz - 1):.4f}")

    if common.is_mismatch(corner.header):
        unit_sigma, bias_sigma, _ = mismatch(corner, code)
        print(f"gm_sigma_unit_pct = {100 * unit_sigma:.4f}")
        print(f"gm_sigma_bias_pct = {100 * bias_sigma:.4f}")

    if kind:
        keep_for_record(kind, corner, code, ladder, transfer, front, densities, reference_hz)


# RECORDS

def mismatch_header(corner):
    """The corner's header with every section that the kit also gives with mismatch swapped for it."""
    lines = []
    for line in corner.header.read_text().splitlines():
        found = re.match(r"^\.lib (\S+) (\w+)\s*$", line)
        if found and not found.group(2).endswith("_mismatch"):
            library = Path(found.group(1))
            if re.search(rf"(?im)^\.lib\s+{found.group(2)}_mismatch\s*$", library.read_text()):
                line = f".lib {library} {found.group(2)}_mismatch"
        lines.append(line)
    path = corner.folder / "mismatch_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def keep_for_record(kind, corner, code, ladder, transfer, front, densities, reference_hz):
    """Leave what model.records needs in this run's own folder."""
    kept = {"kind": kind, "corner": corner.name, "vddd": corner.vddd, "code": code, "ladder": ladder,
            "transfer": transfer, "front": front, "transistor_peak_hz": reference_hz}
    if kind == "yield":
        header = corner.header if common.is_mismatch(corner.header) else mismatch_header(corner)
        kept["sigma"] = mismatch(dataclasses.replace(corner, header=header), code)
    elif kind == "noise":
        kept["wide"] = model_of(corner, code, (1e4, 4e7), 60)[0]
        kept["densities"] = densities
    with open(corner.folder / "record.pkl", "wb") as stream:
        pickle.dump(kept, stream)


if __name__ == "__main__":
    main()
