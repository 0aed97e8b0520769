import csv

import numpy as np

from benches import common, measure

RESPONSE = "ac dec 200 0.5meg 20meg"
# the codes' peaks span 2.5 to 6.3 MHz over the corners
CODE_SWEEP = "ac dec 200 1.5meg 8meg"
CODES = range(16)


def write_table(path, header, rows):
    with open(path, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(header)
        table.writerows(rows)


def main():
    corner = common.corner_from_environment()
    held, searched = common.search_code(corner)
    for code, frequency in sorted(searched.items()):
        print(f"search code {code:2d}: peak {frequency / 1e6:.4f} MHz")

    # CORNER RUN
    # the held response first, then every code in turn, each from the last operating point
    lines = [*common.select_code(held, corner.vddd), RESPONSE,
             "let from_x=(v(outp)-v(outn))/(v(xp)-v(xn))",
             "let from_drive=(v(outp)-v(outn))/(v(dp)-v(dn))",
             "wrdata held.txt from_x from_drive"]
    for code in CODES:
        lines += [*common.select_code(code, corner.vddd), CODE_SWEEP,
                  "let gain=db((v(outp)-v(outn))/(v(xp)-v(xn)))", f"wrdata code{code}.txt gain"]
    circuit = common.ac_circuit(corner.header, corner.netlist, "{vdd}", "{vddd}")
    start = common.operating_point(circuit, corner.folder, held, corner.vddd, "curves_op")
    deck = circuit + common.KLU + f'.include "{start}"\n'
    deck += ".control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n.end\n"
    common.run(deck, corner.folder, "curves")

    # RESPONSE AT THE HELD CODE
    freq, from_x, from_drive = measure.read_table(corner.folder / "held.txt", 2, complex_values=True)
    x_db, drive_db = 20 * np.log10(np.abs(from_x)), 20 * np.log10(np.abs(from_drive))
    x_deg = np.degrees(np.unwrap(np.angle(from_x)))
    drive_deg = np.degrees(np.unwrap(np.angle(from_drive)))
    write_table(corner.folder / f"curves_response_{corner.name}.csv",
                ["freq_hz", "x_db", "x_deg", "drive_db", "drive_deg"],
                [[f"{f:.6g}", f"{a:.4f}", f"{b:.3f}", f"{c:.4f}", f"{d:.3f}"]
                 for f, a, b, c, d in zip(freq, x_db, x_deg, drive_db, drive_deg)])
    peak_hz, peak_db = measure.peak(freq, x_db)
    # the front end's poles tilt the response from the drive, so it is read at the carrier, not at a peak
    drive_db_at_carrier = measure.gain_at(freq, drive_db, common.TARGET_HZ)

    # PEAK OF EVERY CODE
    peaks = {}
    for code in CODES:
        freq, gain = measure.read_table(corner.folder / f"code{code}.txt", 1)
        peaks[code] = measure.peak(freq, gain)
    write_table(corner.folder / f"curves_codes_{corner.name}.csv",
                ["code", "peak_mhz", "peak_db", "search_mhz", "held"],
                [[code, f"{peaks[code][0] / 1e6:.5f}", f"{peaks[code][1]:.4f}",
                  f"{searched[code] / 1e6:.5f}" if code in searched else "", int(code == held)]
                 for code in CODES])
    frequencies = [peaks[code][0] for code in CODES]
    steps = [100 * (high / low - 1) for low, high in zip(frequencies, frequencies[1:])]

    # FIGURES
    print(f"code = {held}")
    print(f"peak_mhz = {peak_hz / 1e6:.5f}")
    print(f"peak_db = {peak_db:.4f}")
    print(f"drive_4mhz_db = {drive_db_at_carrier:.4f}")
    print(f"code0_mhz = {frequencies[0] / 1e6:.5f}")
    print(f"code15_mhz = {frequencies[-1] / 1e6:.5f}")
    print(f"step_max_pct = {max(steps):.3f}")
    print(f"step_min_pct = {min(steps):.3f}")
    print(f"falls = {sum(step <= 0 for step in steps)}")


if __name__ == "__main__":
    main()
