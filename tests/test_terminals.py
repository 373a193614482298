import klayout.db as db
import pytest

from ortho_track.geometry import Drawing
from ortho_track.primitives import (capacitor_array, cascoded_mirror, common_centroid_pair, guard_ring, guarded_device, segmented_resistor,
                                    transmission_gate)

BOX = db.DBox(0, 0, 10, 6)

PRIMITIVES = {
    "tgate": (lambda drawing: transmission_gate(drawing, 2.0, 4.0), {"a", "b", "en", "enb", "vdd", "vss"}),
    "tgate-fingers": (lambda drawing: transmission_gate(drawing, 4.0, 8.0, fingers=2),
                      {"a", "b", "en", "enb", "vdd", "vss"}),
    "pair-n": (lambda drawing: common_centroid_pair(drawing, "nmos", 2.0, 1.0, 2),
               {"s", "da", "db", "ga", "gb", "vss"}),
    "pair-p": (lambda drawing: common_centroid_pair(drawing, "pmos", 2.0, 1.0, 2, dummies=2),
               {"s", "da", "db", "ga", "gb", "vdd"}),
    "guarded-nmos": (lambda drawing: guarded_device(drawing, "nmos", BOX, 0.5, 2.0, 1.0), {"d", "g", "s", "vss"}),
    "guarded-pmos": (lambda drawing: guarded_device(drawing, "pmos", BOX, 1.0, 2.0, 1.0), {"d", "g", "s", "vdd"}),
    "guarded-substrate": (lambda drawing: guarded_device(drawing, "substrate", BOX, 1.0, 2.0, 1.0),
                          {"d", "g", "s", "vss", "vdd"}),
    "ring-nmos": (lambda drawing: guard_ring(drawing, "nmos", BOX, 0.5), {"vss"}),
    "ring-pmos": (lambda drawing: guard_ring(drawing, "pmos", BOX, 1.0), {"vdd"}),
    "ring-substrate": (lambda drawing: guard_ring(drawing, "substrate", BOX, 1.0), {"vss", "vdd"}),
    "mirror-nmos": (lambda drawing: cascoded_mirror(drawing, "nmos", 2.0, 2.0, 2.0, 1.0, [4]),
                    {"in", "out1", "vcasc", "vss"}),
    "mirror-pmos": (lambda drawing: cascoded_mirror(drawing, "pmos", 4.0, 2.0, 4.0, 1.0, [2, 2]),
                    {"in", "out1", "out2", "vcasc", "vdd"}),
    "resistor-odd": (lambda drawing: segmented_resistor(drawing, 1.0, 10.0, 3), {"a", "b", "vss"}),
    "resistor-even": (lambda drawing: segmented_resistor(drawing, 1.0, 5.0, 4, dummies=2), {"a", "b", "vss"}),
    "array-two": (lambda drawing: capacitor_array(drawing, 8.0, ["ABBA", "BAAB"]),
                  {"a_top", "a_bottom", "b_top", "b_bottom", "vss"}),
    "array-three": (lambda drawing: capacitor_array(drawing, 6.0, ["ABC", "CBA"], "ABC", dummy_ring=2),
                    {"a_top", "a_bottom", "b_top", "b_bottom", "c_top", "c_bottom", "vss"}),
}

TERMINALS = [pytest.param(primitive, net, id=f"{primitive}-{net}")
             for primitive, (_, nets) in PRIMITIVES.items() for net in sorted(nets)]


@pytest.fixture(scope="module")
def built(kit):
    cache = {}

    def build(primitive):
        if primitive not in cache:
            drawing = Drawing(kit)
            cache[primitive] = drawing, PRIMITIVES[primitive][0](drawing)
        return cache[primitive]

    return build


def region(drawing, cell, metal, purpose):
    return db.Region(cell.begin_shapes_rec(drawing.index(metal, purpose)))


def metal_nets(drawing, cell, names=("Metal1", "Via1", "Metal2", "Via2", "Metal3")):
    # connectivity of the given layers only, each joined to the next
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(drawing.layout, cell, []))
    layers = {name: netlist.make_layer(drawing.index(name), name) for name in names}
    for layer in layers.values():
        netlist.connect(layer)
    for lower, upper in zip(names, names[1:]):
        netlist.connect(layers[lower], layers[upper])
    netlist.extract_netlist()
    return netlist, layers


@pytest.mark.parametrize("primitive", PRIMITIVES)
def test_terminal_names(built, primitive):
    _, placed = built(primitive)
    assert set(placed.terminals) == PRIMITIVES[primitive][1]


@pytest.mark.parametrize("primitive, net", TERMINALS)
def test_terminal_on_metal(built, primitive, net):
    drawing, placed = built(primitive)
    terminal = placed.terminals[net]
    box = db.Region(terminal.box.to_itype(drawing.layout.dbu))
    assert terminal.layer in ("Metal1", "Metal2", "Metal3")
    assert (box - region(drawing, placed.cell, terminal.layer, "drawing")).is_empty()


@pytest.mark.parametrize("primitive, net", TERMINALS)
def test_terminal_pinned(built, primitive, net):
    drawing, placed = built(primitive)
    terminal = placed.terminals[net]
    box = db.Region(terminal.box.to_itype(drawing.layout.dbu))
    assert (box - region(drawing, placed.cell, terminal.layer, "pin")).is_empty()


@pytest.mark.parametrize("primitive, net", TERMINALS)
def test_terminal_labelled(built, primitive, net):
    drawing, placed = built(primitive)
    terminal = placed.terminals[net]
    box = terminal.box.to_itype(drawing.layout.dbu)
    texts = db.Texts(placed.cell.begin_shapes_rec(drawing.index(terminal.layer, "text")))
    assert any(text.string == net and box.contains(text.position()) for text in texts.each())


@pytest.mark.parametrize("primitive", PRIMITIVES)
def test_terminals_on_separate_nets(built, primitive):
    drawing, placed = built(primitive)
    netlist, layers = metal_nets(drawing, placed.cell)
    found = {}
    for net, terminal in placed.terminals.items():
        probed = netlist.probe_net(layers[terminal.layer], terminal.center)
        assert probed is not None, net
        found[net] = (probed.circuit().name, probed.expanded_name())
    assert len(set(found.values())) == len(found), found



@pytest.mark.parametrize("primitive", ["mirror-nmos", "mirror-pmos"])
def test_mirror_input_is_diode(built, primitive):
    # the cascode drain track of the input and the gate track of the mirror row are one net
    drawing, placed = built(primitive)
    netlist, layers = metal_nets(drawing, placed.cell)
    net_in = netlist.probe_net(layers["Metal2"], placed.terminals["in"].center).expanded_name()
    tracks = [box for box in drawing.shapes_of(placed.cell, "Metal2") if box.width() > 10]
    on_input = [box for box in tracks if netlist.probe_net(layers["Metal2"], box.center()).expanded_name() == net_in]
    assert len(on_input) == 2


@pytest.mark.parametrize("primitive, grid", [
    pytest.param("array-two", ["", " ABBA ", " BAAB ", ""], id="two"),
    pytest.param("array-three", ["", "", "  ABC  ", "  CBA  ", "", ""], id="three"),
])
def test_array_plates_reach_their_terminals(built, primitive, grid):
    drawing, placed = built(primitive)
    upper = ("Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1")
    netlist, layers = metal_nets(drawing, placed.cell, upper)
    terminals = {netlist.probe_net(layers["Metal3"], terminal.center).expanded_name(): net
                 for net, terminal in placed.terminals.items()}
    assert len(terminals) == len(placed.terminals)
    units = sorted((box for box in drawing.shapes_of(placed.cell, "MIM")), key=lambda box: (-box.top, box.left))
    width = max(len(row) for row in grid)
    assert len(units) == width * len(grid)
    for index, unit in enumerate(units):
        row = grid[index // width].ljust(width)
        letter = row[index % width]
        expected = (f"{letter.lower()}_top", f"{letter.lower()}_bottom") if letter != " " else ("vss", "vss")
        top = netlist.probe_net(layers["TopMetal1"], unit.center())
        bottom = netlist.probe_net(layers["Metal5"], unit.center())
        assert (terminals[top.expanded_name()], terminals[bottom.expanded_name()]) == expected, (index, letter)
