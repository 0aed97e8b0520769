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
    return common.Corner("slow_cold", 1.08, 1.08, -40, path, folder / "cells.spice", folder, "7")


def test_search_header_is_nominal_at_27c_and_1v2(tmp_path):
    text = common.search_header(corner_in(tmp_path)).read_text()
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss\n" in text
    assert ".lib /kit/models/cornerRES.lib res_wcs\n" in text
    assert "mismatch" not in text
    assert ".temp 27\n" in text and ".temp -40" not in text
    assert ".param vdd=1.2\n" in text and ".param vddd=1.2\n" in text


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
