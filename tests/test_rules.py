import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from ortho_track.kit import KitError
from ortho_track.rules import RuleError, Rules, main, measure_file, read_layout, value, wide_rules

CASES = Path(__file__).resolve().parent / "cases" / "rules"


def cases(name):
    with open(CASES / name, "rb") as handle:
        entries = tomllib.load(handle)["case"]
    return [pytest.param(entry, id=entry["name"]) for entry in entries]


def write_boxes(kit, boxes, path, cell="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, *corners in boxes:
        top.shapes(layout.layer(*kit.layer(name))).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def rules(kit):
    return Rules(kit)


def result(rules, path, rule):
    found = [each for each in measure_file(rules, path) if each.rule == rule]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("case", cases("wide_metal.toml"))
def test_wide_metal(case, rules, kit, tmp_path):
    measured = result(rules, write_boxes(kit, case["boxes"], tmp_path / "case.gds"), case["rule"])
    assert measured.passed == case["passes"], measured.text
    if "margin" in case:
        assert measured.figure == pytest.approx(case["margin"], abs=1e-6), measured.text


@pytest.mark.parametrize("case", cases("latchup.toml"))
def test_latchup(case, rules, kit, tmp_path):
    measured = result(rules, write_boxes(kit, case["boxes"], tmp_path / "case.gds"), "LU.b")
    assert measured.passed == case["passes"], measured.text
    if "figure" in case:
        # the halo lies inside the circle, so the figure may read up to 1.5 nm long at 20 um
        assert case["figure"] - 1e-6 <= measured.figure <= case["figure"] + 0.002, measured.text


def test_rule_values_come_from_the_deck(rules):
    assert rules.latchup == 20.0
    found = {rule.name: (rule.space, rule.width, rule.run) for rule in rules.wide}
    assert found["M1.e"] == (0.22, 0.3, 1.0)
    assert found["M3.e"] == (0.24, 0.39, 1.0)
    assert found["M5.f"] == (0.6, 10.0, 10.0)
    assert found["TM2.bR"] == (5.0, 5.0, 50.0)


@pytest.mark.parametrize("values", [
    pytest.param({}, id="missing"),
    pytest.param({"LU_b": "twenty"}, id="garbled"),
    pytest.param({"LU_b": -1}, id="negative"),
])
def test_bad_rule_value_fails(values):
    with pytest.raises(RuleError):
        value(values, "LU_b")


def test_missing_wide_rule_fails():
    with pytest.raises(RuleError):
        wide_rules({"M1_e": 0.22, "M1_e_w": 0.3})


def test_kit_without_a_layer_fails(kit, monkeypatch):
    layers = dict(kit.layers)
    del layers["pSD.drawing"]
    monkeypatch.setattr(kit, "layers", layers)
    with pytest.raises(KitError):
        Rules(kit)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(RuleError, match="empty"):
        read_layout(path)


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n" * 8)
    with pytest.raises(RuleError, match="cannot be read"):
        read_layout(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match="missing"):
        read_layout(tmp_path / "none.gds")


def test_two_top_cells_fail(kit, tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*kit.layer("Metal1"))).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(RuleError, match="2 top cells"):
        read_layout(path)


@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_runner_names_the_worst_layout(order, kit, tmp_path, capsys):
    boxes = {
        "near": [["Activ", -2, 0, -1, 1], ["pSD", -2.5, -0.5, -0.5, 1.5], ["Activ", 0, 0, 4, 1],
                 ["Metal1", 0, 3, 0.5, 5], ["Metal1", 0.75, 3, 0.91, 5]],
        "far": [["Activ", -2, 0, -1, 1], ["pSD", -2.5, -0.5, -0.5, 1.5], ["Activ", 0, 0, 9, 1],
                ["Metal1", 0, 3, 0.5, 5], ["Metal1", 0.73, 3, 0.89, 5]],
    }
    paths = [str(write_boxes(kit, boxes[name], tmp_path / f"{name}.gds", name)) for name in order]
    assert main(paths) == 0
    out = capsys.readouterr().out
    assert "worst LU.b    largest distance 10.000 um in far" in out
    assert "worst M1.e    least margin +0.010 um in far" in out


def test_runner_fails_on_a_bad_file(kit, tmp_path, capsys):
    good = write_boxes(kit, [["Metal1", 0, 0, 1, 1]], tmp_path / "good.gds")
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"")
    assert main([str(good), str(bad)]) == 1
    assert "FAIL  bad.gds" in capsys.readouterr().out
