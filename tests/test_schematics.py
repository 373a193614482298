from collections import Counter

import pytest

from ortho_track.build import build_table, draw_entry


@pytest.fixture(scope="module")
def generated(schematics, table, tmp_path_factory):
    out = tmp_path_factory.mktemp("schematics")
    schematics.main(table, out)
    return out


@pytest.mark.parametrize("suffix", [".sch", ".sym"])
def test_committed_file_current(entry, suffix, generated, committed):
    name = entry["name"] + suffix
    assert (committed / name).is_file(), name
    assert (committed / name).read_text() == (generated / name).read_text()


def test_no_stray_files(generated, committed):
    written = sorted(path.name for path in generated.iterdir())
    present = sorted(path.name for path in committed.iterdir() if path.suffix in (".sch", ".sym"))
    assert present == written


def test_ports_match_layout(entry, schematics, drawing):
    ports, _ = schematics.ports_and_devices(entry)
    assert set(ports) == set(draw_entry(drawing, entry).terminals)


def test_devices_match_layout(entry, schematics, drawing):
    placed = draw_entry(drawing, entry)
    drawn = Counter()
    for instance in placed.cell.each_inst():
        device = drawing.layout.cell(instance.cell_index)
        params = device.pcell_parameters_by_name()
        drawn[(device.basic_name(), params["w"], params["l"], params.get("ng", "1"))] += 1
    pcell = {"nmos": "nmosHV", "pmos": "pmosHV", "rppd": "rppd", "cap_cmim": "cmim"}
    _, devices = schematics.ports_and_devices(entry)
    drawn_in_schematic = Counter((pcell[kind], schematics.fmt(w), schematics.fmt(l), str(ng))
                                 for kind, w, l, ng, _ in devices)
    assert drawn == drawn_in_schematic


def test_transmission_gate(schematics):
    entry = {"name": "tgate", "primitive": "transmission_gate", "wn": 2.0, "wp": 4.0}
    ports, devices = schematics.ports_and_devices(entry)
    assert ports == ["a", "b", "en", "enb", "vdd", "vss"]
    assert devices == [
        ("nmos", 2.0, 0.45, 1, {"d": "b", "g": "en", "s": "a", "b": "vss"}),
        ("pmos", 4.0, 0.4, 1, {"d": "b", "g": "enb", "s": "a", "b": "vdd"}),
    ]


def test_pair(schematics):
    entry = {"name": "pair", "primitive": "common_centroid_pair", "kind": "nmos", "w": 2.0, "l": 1.0,
             "fingers": 4, "pattern": "ABBA", "dummies": 1}
    ports, devices = schematics.ports_and_devices(entry)
    assert ports == ["da", "db", "ga", "gb", "s", "vss"]
    assert len(devices) == 6
    assert all(device[:4] == ("nmos", 4.0, 1.0, 2) for device in devices)
    drains = [nets["d"] for *_, nets in devices]
    assert drains == ["vss", "da", "db", "db", "da", "vss"]
    assert devices[0][4] == devices[-1][4] == {"d": "vss", "g": "vss", "s": "vss", "b": "vss"}


def test_unknown_primitive(schematics):
    with pytest.raises(ValueError, match="no known primitive"):
        schematics.ports_and_devices({"name": "r1", "primitive": "resistor"})


BAD_ENTRIES = [
    pytest.param('ratios = [2.5]', "ratio 2.5 is not a whole number", id="mirror-half-ratio"),
    pytest.param('ratios = [4]\npattern = "BBXBB"', "unknown letter X", id="mirror-unknown-letter"),
    pytest.param('ratios = [4]\nw = 0.0', "W 0.0 is not a positive size", id="mirror-zero-w"),
]


@pytest.mark.parametrize("change, message", BAD_ENTRIES)
def test_bad_entry_refused_by_both_views(schematics, tmp_path, change, message):
    sizes = {"w": "2.0", "l": "2.0", "wc": "2.0", "lc": "1.0"}
    lines = [line for line in change.splitlines()]
    for key, value in sizes.items():
        if not any(line.startswith(f"{key} =") for line in lines):
            lines.append(f"{key} = {value}")
    table = tmp_path / "bad.toml"
    table.write_text('[[cell]]\nname = "bad"\nprimitive = "cascoded_mirror"\nkind = "nmos"\n' + "\n".join(lines) + "\n")
    with pytest.raises(ValueError) as layout_error:
        build_table(table, tmp_path / "gds")
    with pytest.raises(SystemExit) as schematic_error:
        schematics.main(table, tmp_path / "out")
    assert message in str(layout_error.value)
    assert str(schematic_error.value) == f"cell bad: {layout_error.value}"
    assert not (tmp_path / "out").exists()
    assert not list((tmp_path / "gds").glob("*.gds"))


def test_missing_size_refused(schematics, tmp_path):
    table = tmp_path / "short.toml"
    table.write_text('[[cell]]\nname = "short"\nprimitive = "cascoded_mirror"\nkind = "nmos"\nw = 2.0\nl = 2.0\nratios = [4]\n')
    with pytest.raises(SystemExit, match="cell short: 'wc'"):
        schematics.main(table, tmp_path / "out")
