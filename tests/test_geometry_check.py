import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from ortho_track.build import build_table, read_table
from ortho_track.geometry_check import CheckError, check_file, main, plan, read_layout
from scripts import load_script

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases" / "geometry_check.toml"
FAULTS = HERE / "faults"


def cases():
    with open(CASES, "rb") as handle:
        entries = tomllib.load(handle)["case"]
    return [pytest.param(entry, id=entry["name"]) for entry in entries]


@pytest.fixture(scope="module")
def built(table, tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    return dict(build_table(table, out))


@pytest.fixture(scope="module")
def entries(table):
    return {entry["name"]: entry for entry in read_table(table)}


def copy(built, name, folder):
    path = folder / f"{name}.gds"
    path.write_bytes(built[name].read_bytes())
    return path


def is_ring(polygon):
    region = db.Region(polygon)
    region.merge()
    return any(each.holes() > 0 for each in region.each())


def rings(layout, kit, tap=None):
    top = layout.top_cell()
    implant = db.Region(top.shapes(layout.find_layer(*kit.layer("pSD"))))
    found = []
    for shape in top.shapes(layout.find_layer(*kit.layer("Activ"))).each():
        if not is_ring(shape.polygon):
            continue
        under = not db.Region(shape.polygon).overlapping(implant).is_empty()
        if tap is None or (tap == "p") == under:
            found.append(shape.polygon)
    assert found
    return db.Region(found[0])


def edit(path, case, kit):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    if case["edit"] == "drop":
        instances = sorted(top.each_inst(), key=lambda instance: instance.dbbox().left)
        at = {"left": 0, "right": -1}.get(case["at"], case["at"])
        instances[at].delete()
    elif case["edit"] == "ring":
        ring = rings(layout, kit, case.get("tap"))
        for name in ("Activ", "pSD", "Metal1"):
            shapes = top.shapes(layout.find_layer(*kit.layer(name)))
            for shape in list(shapes.each()):
                if shape.is_polygon() and is_ring(shape.polygon) and not db.Region(shape.polygon).overlapping(ring).is_empty():
                    shapes.erase(shape)
    elif case["edit"] == "cut":
        ring = rings(layout, kit)
        box = ring.bbox()
        centre = box.center().y
        gap = db.Region(db.Box(box.left - 100, centre - 500, box.left + 600, centre + 500))
        shapes = top.shapes(layout.find_layer(*kit.layer("Activ")))
        rest = db.Region(shapes) - gap
        shapes.clear()
        shapes.insert(rest)
    elif case["edit"] == "uncontacted":
        ring = rings(layout, kit)
        shapes = top.shapes(layout.find_layer(*kit.layer("Cont")))
        for shape in list(shapes.each()):
            if not db.Region(shape.polygon).inside(ring).is_empty():
                shapes.erase(shape)
    layout.write(str(path))


def test_every_built_cell_passes(built, entries, kit):
    for name, path in built.items():
        results = check_file(path, entries, kit)
        assert [(cell, passed) for cell, passed, _ in results] == [(name, True)], results


@pytest.mark.parametrize("case", cases())
def test_edit_is_caught(case, built, entries, kit, tmp_path):
    path = copy(built, case["cell"], tmp_path)
    edit(path, case, kit)
    results = check_file(path, entries, kit)
    assert len(results) == 1
    cell, passed, message = results[0]
    assert not passed
    assert case["says"] in message


def load_fault(name):
    return load_script(FAULTS / f"{name}.py")


@pytest.mark.parametrize("fault, cell, says", [
    ("delete_ring", "mirror_n_r4", "nmos devices lie in no closed p+ ring"),
    ("delete_dummy", "pair_p_w2_l1_f4_abba", "the gap is at the left end, where a dummy is missing"),
])
def test_fault_is_caught(fault, cell, says, built, tmp_path, capsys):
    path = copy(built, cell, tmp_path)
    getattr(load_fault(fault), fault)(str(path))
    assert main([str(path)]) == 1
    out = capsys.readouterr().out
    assert f"FAIL  {cell}: " in out
    assert says in out


def test_runner_passes_clean_cells(built, capsys):
    assert main([str(built["tgate_n2_p4"]), str(built["cap_u12p9_ab_ba"])]) == 0
    assert "2 of 2 cells pass" in capsys.readouterr().out


def test_unlisted_cell_fails(built, entries, kit, tmp_path):
    layout = db.Layout()
    layout.read(str(built["tgate_n2_p4"]))
    layout.top_cell().name = "tgate_unlisted"
    path = tmp_path / "unlisted.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="no cell of the table"):
        check_file(path, entries, kit)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(CheckError, match="empty"):
        read_layout(path)


def test_unreadable_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02" + b"no stream file" * 4)
    assert main([str(path)]) == 1
    assert "FAIL  garbled.gds" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.gds")]) == 1
    assert "missing" in capsys.readouterr().out


def test_missing_layer_fails(built, entries, kit, tmp_path):
    # a layout without Activ has no device to enclose
    layout = db.Layout()
    layout.read(str(built["pair_n_w2_l1_f4_abba"]))
    layout.top_cell().flatten(True)
    layout.clear_layer(layout.find_layer(*kit.layer("Activ")))
    path = tmp_path / "pair_n_w2_l1_f4_abba.gds"
    layout.write(str(path))
    (_, passed, message), = check_file(path, entries, kit)
    assert not passed
    assert "no nmos device to enclose" in message


def test_unknown_primitive_fails():
    with pytest.raises(CheckError, match="no primitive"):
        plan({"name": "odd", "primitive": "spiral"})


def test_garbled_entry_fails():
    with pytest.raises(CheckError, match="cannot be read"):
        plan({"name": "pair", "primitive": "common_centroid_pair", "kind": "nmos"})


def test_kit_without_a_layer_fails(built, entries, kit, monkeypatch):
    layers = dict(kit.layers)
    del layers["PolyRes.drawing"]
    monkeypatch.setattr(kit, "layers", layers)
    (_, passed, message), = check_file(built["pair_n_w2_l1_f4_abba"], entries, kit)
    assert not passed
    assert "PolyRes.drawing" in message
