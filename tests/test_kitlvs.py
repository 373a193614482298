from pathlib import Path

import pytest

from ortho_track.build import build_table
from ortho_track.kitlvs import KitLvsError, main, outcome, run_cell

HERE = Path(__file__).resolve().parent
FIXTURES = HERE / "fixtures" / "kit_lvs"
CASES = HERE / "cases" / "kit_lvs"


def test_match_log():
    assert outcome((FIXTURES / "match.txt").read_text()) is True


def test_mismatch_log():
    assert outcome((FIXTURES / "mismatch.txt").read_text()) is False


@pytest.mark.parametrize("text", [
    pytest.param("", id="empty"),
    pytest.param((CASES / "cut.txt").read_text(), id="cut-short"),
    pytest.param("Comparison mode: PASS (netlists match).\nComparison mode: FAIL (netlists do not match).", id="both"),
])
def test_garbled_log_is_an_error(text):
    with pytest.raises(KitLvsError):
        outcome(text)


@pytest.fixture(scope="module")
def gds(table, tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    return build_table(table, out, only=["guard_nmos_10x6"])[0][1]


def test_deck_matches(gds, tmp_path):
    assert run_cell("guard_nmos_10x6", gds, CASES / "guard_nmos_10x6.spice", tmp_path) == (True, "netlists match")


def test_deck_finds_a_wrong_width(gds, tmp_path):
    passed, message = run_cell("guard_nmos_10x6", gds, CASES / "guard_nmos_10x6_wide.spice", tmp_path)
    assert not passed
    assert "do not match" in message


def test_missing_netlist_fails(gds, tmp_path):
    passed, message = run_cell("guard_nmos_10x6", gds, tmp_path / "none.spice", tmp_path)
    assert not passed
    assert "missing" in message


def test_runner_exit_code(gds, tmp_path, capsys):
    code = main(["guard_nmos_10x6", "--gds", str(gds.parent), "--netlists", str(tmp_path), "--out", str(tmp_path)])
    assert code == 1
    assert "FAIL  guard_nmos_10x6" in capsys.readouterr().out
