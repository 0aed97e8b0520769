import pytest

from benches import ac, common
from tests.test_common import HEADER, corner_in


def test_sample_codes_by_corner():
    assert ac.sample_codes([]) == {}
    assert ac.sample_codes(["--sample-code", "slow_cold=14", "--sample-code", "typ=7"]) == {"slow_cold": 14, "typ": 7}


@pytest.mark.parametrize("item", ["slow_cold", "=14", "slow_cold=", "slow_cold=x", "slow_cold=-1", "slow_cold=16"])
def test_garbled_sample_code_is_refused(item):
    with pytest.raises((SystemExit, ValueError)):
        ac.sample_codes(["--sample-code", item])


def test_a_corner_declared_twice_is_refused():
    with pytest.raises(SystemExit):
        ac.sample_codes(["--sample-code", "slow_cold=14", "--sample-code", "slow_cold=13"])


def bench(monkeypatch, tmp_path, header, argv, found):
    """Run the bench's main on a corner with the simulations replaced: the search finds `found`, and the
    corner run writes a flat response. Returns the codes that the search was run for and the decks."""
    corner = corner_in(tmp_path, header)
    searched, decks = [], []
    monkeypatch.setattr(common, "corner_from_environment", lambda: corner)
    monkeypatch.setattr("sys.argv", ["ac", *argv])

    def search(corner):
        searched.append(corner.name)
        return found, {code: 4.06e6 * (1 + 0.03 * (code - found)) for code in range(16)}

    def run(deck, folder, name):
        decks.append(deck)
        for written in ("held", "untrimmed"):
            (folder / f"{written}.txt").write_text("".join(f"{f:g} {-abs(f - 4e6) / 1e6:g}\n"
                                                           for f in (1e6, 3e6, 4e6, 5e6, 8e6, 12e6, 20e6)))
        return 'vcm_loaded 0.5\n'

    monkeypatch.setattr(common, "search_code", search)
    monkeypatch.setattr(common, "run", run)
    monkeypatch.setattr(common, "operating_point", lambda *args: tmp_path / "op_nodeset.spice")
    monkeypatch.setattr(common, "bias_vcm", lambda corner, code: 0.5)
    ac.main()
    return searched, decks


def test_a_sample_holds_the_declared_code_and_runs_no_search(monkeypatch, tmp_path, capsys):
    searched, decks = bench(monkeypatch, tmp_path, HEADER, ["--sample-code", "slow_cold=14"], found=9)
    printed = capsys.readouterr().out
    assert searched == []
    assert "code = 14" in printed and "drift_pct" not in printed
    assert ".nodeset" not in decks[0] and "alter v3 dc=1.08" in decks[0]


def test_a_sample_with_no_declared_code_stops(monkeypatch, tmp_path):
    with pytest.raises(SystemExit):
        bench(monkeypatch, tmp_path, HEADER, ["--sample-code", "slow=14"], found=14)


def test_the_nominal_run_checks_the_declared_code(monkeypatch, tmp_path, capsys):
    plain = HEADER.replace("_mismatch", "")
    searched, _ = bench(monkeypatch, tmp_path, plain, ["--sample-code", "slow_cold=14"], found=14)
    assert searched == ["slow_cold"] and "code = 14" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        bench(monkeypatch, tmp_path, plain, ["--sample-code", "slow_cold=13"], found=14)
