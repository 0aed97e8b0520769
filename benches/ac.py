import argparse

from benches import common, measure

UNTRIMMED = 8
LOSS_LIMIT_DB = 2.0
PEAK_TOLERANCE = 0.06


def sample_codes(argv=None):
    """The codes that mismatch samples hold, by corner, as declared on the bench's command line."""
    parser = argparse.ArgumentParser(description="almpi small-signal bench")
    parser.add_argument("--sample-code", action="append", default=[], metavar="CORNER=CODE",
                        help="the code that the mismatch samples of CORNER hold")
    codes = {}
    for item in parser.parse_args(argv).sample_code:
        name, _, value = item.partition("=")
        if not name or not value.isdigit() or name in codes:
            parser.error(f"--sample-code {item!r} is not a new CORNER=CODE")
        common.code_bits(int(value))
        codes[name] = int(value)
    return codes


def main():
    corner = common.corner_from_environment()
    declared = sample_codes().get(corner.name)
    sample = common.is_mismatch(corner.header)

    # CODE
    # A sample holds the declared code and runs no search. The nominal run of the same corner searches,
    # and a declared code that differs from its result stops the bench.
    if sample:
        if declared is None:
            raise SystemExit(f"no code is declared for the mismatch samples of {corner.name}")
        code, peaks = declared, {}
    else:
        code, peaks = common.search_code(corner)
        for searched, frequency in sorted(peaks.items()):
            print(f"search code {searched:2d}: peak {frequency / 1e6:.4f} MHz")
        if declared is not None and declared != code:
            raise SystemExit(f"the samples of {corner.name} are declared to hold code {declared}, but the search "
                             f"finds code {code}")

    # CORNER RUNS
    # A mismatch sample is judged on pass alone, so it runs the held code only, from its own cold operating
    # point. The nominal run also takes the untrimmed response and vcm loaded as in service, against the
    # bias alone; with the drive cut off instead, x floats and that operating point stalled at tt, -40 C,
    # 1.32 V with bcs passives.
    runs = (("held", code),) if sample else (("untrimmed", UNTRIMMED), ("held", code))
    lines = [] if sample else ["op", "let level=v(vcm)", 'echo "vcm_loaded $&level"']
    for name, value in runs:
        lines += [*common.select_code(value, corner.vddd), "ac dec 100 1meg 20meg",
                  "let gain=db((v(outp)-v(outn))/(v(xp)-v(xn)))", f"wrdata {name}.txt gain"]
    circuit = common.ac_circuit(corner.header, corner.netlist, "{vdd}", "{vddd}")
    if sample:
        start = ""
    else:
        nodeset = common.operating_point(circuit, corner.folder, runs[0][1], corner.vddd, "corner_op")
        start = f'.include "{nodeset}"\n'
    deck = circuit + common.KLU + start + ".control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n.end\n"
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
    if not sample:
        print(f"end_room_pct = {measure.end_room_pct(peaks, common.SEARCH_TARGET_HZ):.3f}")
        print(f"drift_pct = {100 * (peak_hz / peaks[code] - 1):.3f}")
        print(f"vcm_shift_mv = {1000 * (common.echoed(log, 'vcm_loaded') - common.bias_vcm(corner, UNTRIMMED)):.3f}")
    print(f"pass = {int(passed)}")


if __name__ == "__main__":
    main()
