import klayout.db as db
import pytest

from ortho_track.build import build_table, draw_entry, read_table


def test_cell_builds(table, entry, tmp_path):
    name = entry["name"]
    written = build_table(table, tmp_path, only=[name])
    assert written == [(name, tmp_path / f"{name}.gds")]
    layout = db.Layout()
    layout.read(str(written[0][1]))
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == [name]
    assert not tops[0].dbbox().empty()


def test_table_names_unique(table):
    names = [entry["name"] for entry in read_table(table)]
    assert len(names) == len(set(names)) > 0


def test_table_without_cell(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('title = "no cells"\n')
    with pytest.raises(ValueError, match="lists no cell"):
        read_table(path)


def test_table_with_twin_names(tmp_path):
    path = tmp_path / "twins.toml"
    cell = '[[cell]]\nname = "tgate"\nprimitive = "transmission_gate"\nwn = 2.0\nwp = 4.0\n'
    path.write_text(cell + "\n" + cell)
    with pytest.raises(ValueError, match="names a cell twice"):
        read_table(path)


def test_unknown_primitive(drawing):
    with pytest.raises(ValueError, match="no known primitive"):
        draw_entry(drawing, {"name": "r1", "primitive": "resistor"})
    assert len(list(drawing.layout.each_cell())) == 0
