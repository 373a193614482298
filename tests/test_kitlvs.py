from pathlib import Path

import pytest

from ortho_track.build import build_table
from ortho_track.kitlvs import KitLvsError, main, outcome, restore_labels, run_cell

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


# labels of the cells below a top, restored from the files where they were signed off alone

def assembled(gds, tmp_path, damage=False):
    """A top holding the cell with its labels stripped, as the assembly leaves it."""
    from ortho_track.assembly import strip_labels
    from ortho_track.geometry import Drawing
    from ortho_track.kit import load_kit
    import klayout.db as db
    drawing = Drawing(load_kit())
    drawing.layout.read(str(gds))
    child = drawing.layout.cell("guard_nmos_10x6")
    strip_labels(drawing, child)
    if damage:
        shapes = child.shapes(drawing.index("Metal1"))
        shapes.erase(next(iter(shapes.each())))
    top = drawing.layout.create_cell("top")
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(5.0, 5.0))))
    path = tmp_path / "top.gds"
    top.write(str(path))
    return path, drawing


def test_labels_come_back_from_the_cells_file(gds, tmp_path):
    import klayout.db as db
    path, drawing = assembled(gds, tmp_path)
    out = tmp_path / "labelled" / "top.gds"
    assert restore_labels(path, gds.parent, out) == ["guard_nmos_10x6"]
    layout = db.Layout()
    layout.read(str(out))
    texts = {shape.text.string for index in layout.layer_indexes()
             for shape in layout.cell("guard_nmos_10x6").shapes(index).each() if shape.is_text()}
    assert "vss" in texts
    assert not [shape for index in layout.layer_indexes() for shape in layout.cell("top").shapes(index).each()
                if shape.is_text()]


def test_a_cell_that_differs_from_its_file_fails(gds, tmp_path):
    path, _ = assembled(gds, tmp_path, damage=True)
    with pytest.raises(KitLvsError, match="differs"):
        restore_labels(path, gds.parent, tmp_path / "out.gds")


@pytest.mark.parametrize("text", [None, b"", b"not a gds"], ids=["missing", "empty", "garbled"])
def test_an_unreadable_layout_fails(tmp_path, text):
    path = tmp_path / "top.gds"
    if text is not None:
        path.write_bytes(text)
    with pytest.raises(KitLvsError):
        restore_labels(path, tmp_path, tmp_path / "out.gds")
