from benches import common, measure

UNTRIMMED = 8
LOSS_LIMIT_DB = 2.0
PEAK_TOLERANCE = 0.06


def main():
    corner = common.corner_from_environment()
    code, peaks = common.search_code(corner)
    for searched, frequency in sorted(peaks.items()):
        print(f"search code {searched:2d}: peak {frequency / 1e6:.4f} MHz")

    # CORNER RUNS
    # A mismatch sample is judged on pass alone, so it runs the held code only, from its own operating
    # point, which it reaches from the plain models' one that all samples share. The nominal run also
    # takes the untrimmed response and vcm loaded as in service, against the bias alone; with the drive
    # cut off instead, x floats and that operating point stalled at tt, -40 C, 1.32 V with bcs passives.
    sample = common.is_mismatch(corner.header)
    runs = (("held", code),) if sample else (("untrimmed", UNTRIMMED), ("held", code))
    lines = [] if sample else ["op", "let level=v(vcm)", 'echo "vcm_loaded $&level"']
    for name, value in runs:
        lines += [*common.select_code(value, corner.vddd), "ac dec 100 1meg 20meg",
                  "let gain=db((v(outp)-v(outn))/(v(xp)-v(xn)))", f"wrdata {name}.txt gain"]
    circuit = common.ac_circuit(corner.header, corner.netlist, "{vdd}", "{vddd}")
    if sample:
        start = common.nominal_operating_point(corner, code)
    else:
        start = common.operating_point(circuit, corner.folder, runs[0][1], corner.vddd, "corner_op")
    deck = circuit + common.KLU + f'.include "{start}"\n' + ".control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n.end\n"
    log = common.run(deck, corner.folder, "corner")

    # FIGURES
    freq, gain = measure.read_table(corner.folder / "held.txt", 1)
    peak_hz, peak_db = measure.peak(freq, gain)
    loss_trim = -peak_db
    passed = abs(peak_hz / common.TARGET_HZ - 1) <= PEAK_TOLERANCE and loss_trim <= LOSS_LIMIT_DB
    print(f"code = {code}")
    print(f"peak_mhz = {peak_hz / 1e6:.5f}")
    if not sample:
        untrimmed_freq, untrimmed_gain = measure.read_table(corner.folder / "untrimmed.txt", 1)
        print(f"loss_db = {-measure.peak(untrimmed_freq, untrimmed_gain)[1]:.4f}")
    print(f"loss_trim_db = {loss_trim:.4f}")
    print(f"atten12_db = {peak_db - measure.gain_at(freq, gain, 12e6):.4f}")
    print(f"atten8_db = {peak_db - measure.gain_at(freq, gain, 8e6):.4f}")
    print(f"shape_2f0_db = {measure.gain_at(freq, gain, 2 * peak_hz) - peak_db:.4f}")
    print(f"shape_3f0_db = {measure.gain_at(freq, gain, 3 * peak_hz) - peak_db:.4f}")
    print(f"end_room_pct = {measure.end_room_pct(peaks, common.SEARCH_TARGET_HZ):.3f}")
    print(f"drift_pct = {100 * (peak_hz / peaks[code] - 1):.3f}")
    if not sample:
        print(f"vcm_shift_mv = {1000 * (common.echoed(log, 'vcm_loaded') - common.bias_vcm(corner, UNTRIMMED)):.3f}")
    print(f"pass = {int(passed)}")


if __name__ == "__main__":
    main()
