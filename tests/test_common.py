from pathlib import Path

import pytest

from benches import common


HEADER = """.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/models/cornerRES.lib res_wcs_mismatch
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=7 method=gear
.temp -40
.param vdd=1.08
.param vddd=1.08
"""


def corner_in(folder, header=HEADER):
    path = folder / "header.spice"
    path.write_text(header)
    (folder / "cells.spice").write_text("* cells\n")
    return common.Corner("slow_cold", 1.08, 1.08, -40, path, folder / "cells.spice", folder, "7")


def test_search_header_is_nominal_at_27c_and_1v2(tmp_path):
    text = common.search_header(corner_in(tmp_path)).read_text()
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss\n" in text
    assert ".lib /kit/models/cornerRES.lib res_wcs\n" in text
    assert "mismatch" not in text
    assert ".temp 27\n" in text and ".temp -40" not in text
    assert ".param vdd=1.2\n" in text and ".param vddd=1.2\n" in text
    assert "seed" not in text and ".option method=gear\n" in text


def test_search_header_without_temperature_fails(tmp_path):
    with pytest.raises(SystemExit):
        common.search_header(corner_in(tmp_path, HEADER.replace(".temp -40\n", "")))


def test_echoed_reads_one_value():
    log = "noise\nvcm_free 0.61234\nvcm_loaded 0.6051\n"
    assert common.echoed(log, "vcm_free") == pytest.approx(0.61234)
    assert common.echoed(log, "vcm_loaded") == pytest.approx(0.6051)


@pytest.mark.parametrize("log", ["vcm_free 0.6\nvcm_free 0.7\n", "nothing here\n", "vcm_free\n"])
def test_echoed_refuses_missing_or_repeated(log):
    with pytest.raises(SystemExit):
        common.echoed(log, "vcm_free")


def test_code_bits_order_and_range():
    assert common.code_bits(8) == [0, 0, 0, 1]
    assert common.code_bits(1) == [1, 0, 0, 0]
    assert common.code_bits(13) == [1, 0, 1, 1]
    for wrong in (-1, 16):
        with pytest.raises(ValueError):
            common.code_bits(wrong)


def test_missing_environment_stops(monkeypatch):
    for name in ("CORNER", "VDD", "VDDD", "TEMP", "HEADER", "NETLIST", "DIR"):
        monkeypatch.setenv(f"SIGNOFF_{name}", "1")
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(SystemExit):
        common.corner_from_environment()


def test_ngspice_error_stops(tmp_path):
    with pytest.raises(SystemExit):
        common.run("* broken\nR1 a 0 1k\n.control\nop\nprint v(nonexistent)\n.endc\n.end\n", tmp_path, "broken")


# OPERATING POINT

CASES = Path(__file__).parent / "cases"


def test_node_voltages_keep_circuit_nodes_only():
    voltages = dict(common.node_voltages(CASES / "operating_point_ascii.txt"))
    assert voltages == pytest.approx({"vdda": 1.2, "xf.xg.net_2_35": 0.0134205, "vcm": 0.545772})


def test_node_voltages_refuse_a_short_file(tmp_path):
    text = (CASES / "operating_point_ascii.txt").read_text().splitlines()
    path = tmp_path / "short.raw"
    path.write_text("\n".join(text[:-2]) + "\n")
    with pytest.raises(SystemExit):
        common.node_voltages(path)


# SEARCH

def peak_law(code):
    return 3.3e6 * 1.029 ** code


class FakeSession:
    """Stands in for an ngspice run: it records the decks it was given and does nothing else."""

    decks = []

    def __init__(self, circuit, folder, name):
        self.decks.append((name, circuit))
        self.folder = Path(folder)

    def __enter__(self):
        return self

    def __exit__(self, *raised):
        return False

    def step(self, lines):
        pass


@pytest.mark.parametrize("scale", [0.8, 0.95, 1.0, 1.07, 1.2, 1.3])
def test_search_finds_the_nearest_code_from_few_runs(tmp_path, monkeypatch, scale):
    ran = []
    FakeSession.decks = []
    monkeypatch.setattr(common, "Session", FakeSession)
    monkeypatch.setattr(common, "ac_circuit", lambda *args: "")
    monkeypatch.setattr(common, "write_nodeset", lambda raw, path: path)

    def peak_of(session, code):
        ran.append(code)
        return scale * peak_law(code)

    monkeypatch.setattr(common, "code_peak", peak_of)
    code, peaks = common.search_code(corner_in(tmp_path))
    every = {value: scale * peak_law(value) for value in range(16)}
    assert code == min(every, key=lambda value: abs(every[value] - common.SEARCH_TARGET_HZ))
    assert {0, 15} <= set(peaks) and len(ran) == len(set(ran)) and len(ran) <= 8
    assert ran[:2] == [0, 15]

    # the end codes start cold, and every later round from the operating point of its anchor
    names = [name for name, _ in FakeSession.decks]
    assert names[0] == "search_ends" and ".nodeset" not in FakeSession.decks[0][1]
    for name, deck in FakeSession.decks[1:]:
        assert f'search_op{name.removeprefix("search")}_nodeset.spice"' in deck


def test_next_round_reads_the_anchor_off_the_log_law():
    peaks = {code: peak_law(code) for code in (0, 15)}
    target = peak_law(9.2)
    anchor, codes = common.next_round(peaks, target)
    assert anchor == 9 and codes == [8, 9, 10]
    peaks.update({code: peak_law(code) for code in codes})
    assert common.next_round(peaks, target) is None


def test_next_round_keeps_inside_the_bracket():
    peaks = {0: peak_law(0), 1: peak_law(1), 15: peak_law(15)}
    anchor, codes = common.next_round(peaks, peak_law(1.1))
    assert anchor == 2 and codes == [2, 3]
    assert common.next_round({0: 4.2e6, 15: 5.0e6}, 4.06e6) is None
    assert common.next_round({0: 3.0e6, 15: 3.9e6}, 4.06e6) is None


# SESSION

RC = """* rc for a session
v1 a 0 dc 1 ac 1
r1 a b 1k
c1 b 0 1n
"""


def test_session_runs_steps_in_turn(tmp_path):
    with common.Session(RC, tmp_path, "rc") as session:
        session.step(["ac dec 10 1k 1meg", "let gain=db(v(b))", "wrdata first.txt gain"])
        assert (tmp_path / "first.txt").exists()
        session.step(["alter r1 2k", "destroy all", "op", "write op.raw all"])
        assert (tmp_path / "op.raw").exists()
    voltages = dict(common.node_voltages(tmp_path / "op.raw"))
    assert voltages["b"] == pytest.approx(1.0)


def test_session_with_an_error_line_fails_on_close(tmp_path):
    with pytest.raises(SystemExit):
        with common.Session(RC, tmp_path, "rc") as session:
            session.step(["destroy all", "let gain=db(v(nonexistent))", "wrdata gain.txt gain"])
    assert not (tmp_path / "gain.txt").exists()


def test_session_that_stops_fails_the_step(tmp_path):
    with pytest.raises(SystemExit):
        with common.Session(RC, tmp_path, "rc") as session:
            session.step(["quit"])


def test_code_peak_without_a_sweep_fails(tmp_path):
    with pytest.raises(SystemExit):
        with common.Session(RC, tmp_path, "rc") as session:
            common.code_peak(session, 3)


def test_bracket_is_none_beyond_an_end_code():
    assert common.bracket({0: 4.2e6, 15: 5.0e6}, 4.06e6) is None
    assert common.bracket({0: 3.0e6, 7: 4.0e6, 15: 5.0e6}, 4.06e6) == (7, 15)
