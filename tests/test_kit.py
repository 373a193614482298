import json
import shutil

import pytest

from ortho_track.kit import KITS, KitError, load_kit

NAME = "ihp-sg13g2"


@pytest.fixture
def fake_root(kit, tmp_path):
    for table in ("layers", "rules"):
        target = tmp_path / NAME / KITS[NAME][table]
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit.root / KITS[NAME][table], target)
    return tmp_path


def table_path(root, table):
    return root / NAME / KITS[NAME][table]


def test_kit_loads(kit):
    assert kit.name == NAME
    assert kit.grid == pytest.approx(0.005)
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal1", "text") == (8, 25)
    assert kit.rule("nmosHV_minL") == pytest.approx(0.45)
    assert kit.rule("pmosHV_minL") == pytest.approx(0.40)


def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def test_missing_pdk_root(tmp_path):
    with pytest.raises(KitError, match="not installed"):
        load_kit(NAME, root=tmp_path)


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_kit(NAME)


def test_unknown_layer_and_rule(kit):
    with pytest.raises(KitError, match="no layer"):
        kit.layer("Metal9")
    with pytest.raises(KitError, match="no rule"):
        kit.rule("nothing_here")


def test_copied_kit_loads(fake_root):
    assert load_kit(NAME, root=fake_root).grid == pytest.approx(0.005)


@pytest.mark.parametrize("table", ["layers", "rules"])
def test_missing_table(fake_root, table):
    table_path(fake_root, table).unlink()
    with pytest.raises(KitError, match="missing"):
        load_kit(NAME, root=fake_root)


def test_layer_table_without_base_layers(fake_root):
    path = table_path(fake_root, "layers")
    path.write_text(path.read_text().replace("<name>Activ.drawing</name>", "<name>Activ.unused</name>"))
    with pytest.raises(KitError, match="base layers"):
        load_kit(NAME, root=fake_root)


def test_truncated_layer_table(fake_root):
    path = table_path(fake_root, "layers")
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(KitError):
        load_kit(NAME, root=fake_root)


@pytest.mark.parametrize("text", [
    pytest.param('{"techParams": {"grid": 0.005,', id="invalid-json"),
    pytest.param('{"params": {}}', id="no-tech-params"),
])
def test_garbled_rule_table(fake_root, text):
    table_path(fake_root, "rules").write_text(text)
    with pytest.raises(KitError, match="cannot be read"):
        load_kit(NAME, root=fake_root)


def test_rule_table_without_grid(fake_root):
    path = table_path(fake_root, "rules")
    rules = json.loads(path.read_text())
    del rules["techParams"]["grid"]
    path.write_text(json.dumps(rules))
    with pytest.raises(KitError):
        load_kit(NAME, root=fake_root)


def test_unreadable_rule_value(kit, monkeypatch):
    monkeypatch.setitem(kit.rules, "nmosHV_minL", "short")
    with pytest.raises(KitError, match="cannot read"):
        kit.rule("nmosHV_minL")


def test_model_figures(kit):
    assert kit.value("cmim_caspec") == pytest.approx(1.5e-3)
    assert kit.value("cmim_cpspec") == pytest.approx(40e-12)
    assert kit.value("rppdG2_rspec") == pytest.approx(260.0)
    with pytest.raises(KitError, match="no figure"):
        kit.value("nothing_here")


def test_unreadable_model_figure(kit, monkeypatch):
    monkeypatch.setitem(kit.rules, "cmim_caspec", "1.5 fF")
    with pytest.raises(KitError, match="cannot read"):
        kit.value("cmim_caspec")
