import klayout.db as db
import pytest

from ortho_track.assembly import Assembly, AssemblyError, strip_labels
from ortho_track.blocks import BlockError, block_entry, centred_row, new_block, stack
from ortho_track.primitives.base import check_dummies, guard_width
from ortho_track.build import PrimitiveError, table_units
from ortho_track.geometry_check import CheckError, check_cell, plan
from ortho_track.primitives import common_centroid_pair, guarded_device, matched_rows, segmented_resistor

VIAS = (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"))
TAIL = [(2.0, 2.0, 2, [{"source": "vss", "drain": "x", "gate": "bias"}, {"source": "vss", "drain": "y", "gate": "bias"}])]
DIODE = [(1.0, 1.0, 1, [{"source": "vdd", "drain": "d", "gate": "d"}])]


def nets_of(drawing, cell):
    """Clusters of touching metal joined by vias, as sets of (metal, polygon index), and the label texts on each."""
    dbu = drawing.layout.dbu
    polygons = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        region = db.Region(cell.begin_shapes_rec(drawing.index(metal))).merged()
        polygons[metal] = list(region.each())
    parent = {}

    def find(key):
        while parent.setdefault(key, key) != key:
            key = parent[key]
        return key

    for below, via, above in VIAS:
        for cut in db.Region(cell.begin_shapes_rec(drawing.index(via))).each():
            point = cut.bbox().center()
            ends = [(metal, index) for metal in (below, above) for index, polygon in enumerate(polygons[metal])
                    if polygon.inside(point)]
            assert len(ends) == 2, f"{via} cut at {point} does not join two metals"
            parent[find(ends[0])] = find(ends[1])
    labels = {}
    for metal in ("Metal3", "Metal4"):
        for text in cell.shapes(drawing.index(metal, "text")).each():
            point = text.text.trans.disp
            for index, polygon in enumerate(polygons[metal]):
                if polygon.inside(db.Point(point.x, point.y)):
                    labels[text.text.string] = find((metal, index))
    return polygons, find, labels, dbu


def reaches(drawing, cell, label, layer, box):
    polygons, find, labels, dbu = nets_of(drawing, cell)
    point = box.center().to_itype(dbu) if hasattr(box, "center") else box
    for index, polygon in enumerate(polygons[layer]):
        if polygon.inside(point):
            return find((layer, index)) == labels[label]
    raise AssertionError(f"no {layer} at {box}")


# the split-source pair

def test_split_pair_has_both_sources(drawing):
    placed = common_centroid_pair(drawing, "nmos", 4.0, 1.0, fingers=4, sources="split")
    assert {"da", "db", "ga", "gb", "sa", "sb", "vss"} <= set(placed.terminals)
    assert "s" not in placed.terminals


def test_shared_pair_has_one_source(drawing):
    placed = common_centroid_pair(drawing, "nmos", 4.0, 1.0, fingers=4)
    assert "s" in placed.terminals and "sa" not in placed.terminals


def test_split_sources_have_matched_neighbours(drawing):
    # sa and sb lie between the drains, each next to its own drain and its twin's source
    placed = common_centroid_pair(drawing, "nmos", 4.0, 1.0, fingers=4, sources="split")
    levels = {net: placed.pieces[net][0].box.center().y for net in ("da", "sa", "sb", "db")}
    order = sorted(levels, key=levels.get)
    assert order in (["da", "sa", "sb", "db"], ["db", "sb", "sa", "da"])
    assert abs((levels["sa"] - levels["da"]) - (levels["db"] - levels["sb"])) < 1e-6


@pytest.mark.parametrize("sources", ["splits", "", None, "SPLIT"])
def test_pair_with_unknown_sources_fails(drawing, sources):
    with pytest.raises(PrimitiveError, match="is not shared or split"):
        common_centroid_pair(drawing, "nmos", 4.0, 1.0, fingers=4, sources=sources)


# matched rows

def test_matched_rows_give_every_track(drawing):
    placed = matched_rows(drawing, "nmos", TAIL)
    assert set(placed.pieces) == {"x", "y", "bias", "vss"}
    assert all(piece.layer == "Metal2" for net in ("x", "y", "bias") for piece in placed.pieces[net])


def test_diode_has_a_piece_above_and_below(drawing):
    placed = matched_rows(drawing, "pmos", DIODE)
    assert len(placed.pieces["d"]) == 2


@pytest.mark.parametrize("rows, dummies, message", [
    pytest.param([], 1, "at least one row", id="no-row"),
    pytest.param([(2.0, 2.0, 2, [])], 1, "has no unit", id="no-unit"),
    pytest.param([(2.0, 2.0, 2, [{"source": "vss", "drain": "x"}])], 1, "exactly a source", id="no-gate"),
    pytest.param([(2.0, 2.0, 2, [{"source": "vss", "drain": "x y", "gate": "g"}])], 1, "not a net name",
                 id="spaced-net"),
    pytest.param([(2.0, 2.0, 2)], 1, "is not \\(w, l, fingers, units\\)", id="short-row"),
    pytest.param(TAIL, -1, "is a whole number", id="negative-dummies"),
    pytest.param(TAIL, 1.0, "is a whole number", id="fraction-dummies"),
])
def test_matched_rows_rejected(drawing, rows, dummies, message):
    with pytest.raises(PrimitiveError, match=message):
        matched_rows(drawing, "nmos", rows, dummies=dummies)


def test_matched_rows_with_a_missing_track_fail(drawing):
    with pytest.raises(PrimitiveError, match="tracks above the rows must be"):
        matched_rows(drawing, "nmos", TAIL, top_nets=["vss", "x"])


@pytest.mark.parametrize("units", [["vss x"], ["vss x g h"], "vss x g", [3]])
def test_table_units_garbled(units):
    with pytest.raises(PrimitiveError):
        table_units(units, "cell")


def test_table_units_read():
    assert table_units(["vss x bias"], "cell") == [{"source": "vss", "drain": "x", "gate": "bias"}]


# the assembly

def two_rows(drawing):
    block = Assembly(drawing, "block", ["x", "bias", "d", "vdd", "vss"])
    tail = matched_rows(drawing, "nmos", TAIL, name="tail")
    load = matched_rows(drawing, "pmos", DIODE, name="load")
    stack(block, [(tail, {"x": "x", "y": "d", "bias": "bias"}), (load, {"d": "d"})])
    return block, tail, load


def test_assembly_joins_every_piece(drawing):
    block, tail, load = two_rows(drawing)
    block.route()
    cell = block.finish()
    polygons, find, labels, dbu = nets_of(drawing, cell)
    assert set(labels) == {"x", "bias", "d", "vdd", "vss"}
    assert len({labels[net] for net in labels}) == 5, "two ports share one net"
    for net, pieces in block.pieces.items():
        for piece in pieces:
            assert reaches(drawing, cell, net, piece.layer, piece.box.center().to_itype(dbu)), f"{net} at {piece.box}"


def test_assembly_uses_a_trunk_where_no_column_reaches(drawing):
    block = Assembly(drawing, "block", ["x", "vss"])
    left = matched_rows(drawing, "nmos", TAIL, name="left")
    right = matched_rows(drawing, "nmos", TAIL, name="right")
    box = block.place(left, 0, 0, {"x": "x", "y": "y1", "bias": "b1"})
    block.place(right, box.right + 1.0, 0, {"x": "x", "y": "y2", "bias": "b2"})
    block.route()
    assert block.trunks >= 2
    cell = block.finish()
    _, _, labels, dbu = nets_of(drawing, cell)
    for piece in block.pieces["x"]:
        assert reaches(drawing, cell, "x", piece.layer, piece.box.center().to_itype(dbu))


def test_children_lose_their_labels(drawing):
    block, tail, load = two_rows(drawing)
    for child in (tail, load):
        for metal in ("Metal1", "Metal2"):
            assert child.cell.shapes(drawing.index(metal, "text")).is_empty()


def test_strip_labels_keeps_metal(drawing):
    tail = matched_rows(drawing, "nmos", TAIL)
    before = tail.cell.shapes(drawing.index("Metal2")).size()
    strip_labels(drawing, tail.cell)
    assert tail.cell.shapes(drawing.index("Metal2")).size() == before
    assert tail.cell.shapes(drawing.index("Metal2", "pin")).is_empty()


def test_unmapped_terminal_fails(drawing):
    block = Assembly(drawing, "block", ["x"])
    with pytest.raises(AssemblyError, match="terminal bias of tail is given no net"):
        block.place(matched_rows(drawing, "nmos", TAIL, name="tail"), 0, 0, {"x": "x", "y": "y"})


def test_unknown_terminal_fails(drawing):
    block = Assembly(drawing, "block", ["x"])
    with pytest.raises(AssemblyError, match="has no terminal z"):
        block.place(matched_rows(drawing, "nmos", TAIL, name="tail"), 0, 0, {"x": "x", "y": "y", "bias": "b", "z": "z"})


def test_port_without_child_fails(drawing):
    block, *_ = two_rows(drawing)
    block.ports.append("lost")
    with pytest.raises(AssemblyError, match="net lost of block reaches no child"):
        block.route()


def test_unrouted_port_fails(drawing):
    block, *_ = two_rows(drawing)
    with pytest.raises(AssemblyError, match="has no label"):
        block.finish()


def test_twice_named_port_fails(drawing):
    with pytest.raises(AssemblyError, match="names a port twice"):
        Assembly(drawing, "block", ["x", "x"])


def test_column_on_a_resistor_head(drawing):
    block = Assembly(drawing, "block", ["a", "b", "vss"])
    resistor = segmented_resistor(drawing, 1.0, 10.1, 3, name="res")
    block.place(resistor, 0, 0, {"a": "a", "b": "b"})
    block.route()
    cell = block.finish()
    _, _, labels, dbu = nets_of(drawing, cell)
    assert labels["a"] != labels["b"]
    for net in ("a", "b"):
        piece = block.pieces[net][0]
        assert piece.layer == "Metal1"
        assert reaches(drawing, cell, net, "Metal1", piece.box.center().to_itype(dbu))


def test_finished_block_as_a_child(drawing):
    inner, *_ = two_rows(drawing)
    inner.route()
    placed = inner.placed()
    assert set(placed.terminals) == {"x", "bias", "d", "vdd", "vss"}
    assert all(terminal.layer == "Metal3" for terminal in placed.terminals.values())
    outer = Assembly(drawing, "outer", ["x", "vss", "vdd"])
    box = outer.place(placed, 0, 0, {"x": "x", "bias": "b1", "d": "d1"})
    outer.place(inner.placed(), box.right + 2.0, 0, {"x": "x", "bias": "b2", "d": "d2"})
    outer.route()
    cell = outer.finish()
    _, _, labels, dbu = nets_of(drawing, cell)
    assert {"x", "vss", "vdd"} <= set(labels)


# blocks and their tables

BLOCK_TABLE = '''
[[cell]]
name = "blk"
primitive = "block"
ports = ["x", "vss"]

[[cell]]
name = "blk_tail"
primitive = "matched_rows"
kind = "nmos"
rows = [{w = 2.0, l = 2.0, fingers = 2, units = ["vss x bias", "vss y bias"]}]
'''


def test_block_from_a_table(tmp_path):
    table = tmp_path / "blk.toml"
    table.write_text(BLOCK_TABLE)
    drawing, children, block = new_block("blk", table)
    assert block.ports == ["x", "vss"]
    assert children["blk_tail"] is children["blk_tail"]
    with pytest.raises(BlockError, match="is a block"):
        children["blk"]
    with pytest.raises(BlockError, match="no child lost"):
        children["lost"]


def test_table_without_the_block(tmp_path):
    table = tmp_path / "blk.toml"
    table.write_text(BLOCK_TABLE)
    with pytest.raises(BlockError, match="has no block other"):
        block_entry("other", table)
    with pytest.raises(BlockError, match="has no block blk_tail"):
        block_entry("blk_tail", table)


def test_garbled_block_table(tmp_path):
    table = tmp_path / "blk.toml"
    table.write_text(BLOCK_TABLE.replace('"vss x bias"', '"vss x"'))
    drawing, children, block = new_block("blk", table)
    with pytest.raises(PrimitiveError, match="is not 'source drain gate'"):
        children["blk_tail"]


# the geometry check of blocks and matched rows

def test_matched_rows_plan_joins_rows_of_one_length():
    entry = {"name": "t", "primitive": "matched_rows", "kind": "nmos", "dummies": 2,
             "rows": [{"w": 2.0, "l": 2.0, "fingers": 4, "units": ["vss a g"] * 4},
                      {"w": 2.2, "l": 2.0, "fingers": 4, "units": ["vss b g"] * 2},
                      {"w": 1.0, "l": 1.0, "fingers": 1, "units": ["vss c g"]}]}
    drawn = plan(entry)
    rows = drawn.rows["nmos"]
    assert [(row.count, row.dummies, row.length) for row in rows] == [(14, 2, 2.0), (5, 2, 1.0)]


def test_matched_rows_plan_refuses_mixed_fingers():
    entry = {"name": "t", "primitive": "matched_rows", "kind": "nmos",
             "rows": [{"w": 2.0, "l": 2.0, "fingers": 4, "units": ["vss a g"]},
                      {"w": 2.0, "l": 2.0, "fingers": 2, "units": ["vss b g"]}]}
    with pytest.raises(CheckError, match="different finger counts"):
        plan(entry)


@pytest.mark.parametrize("kinds", [[], ["nmos", "cmim"], ["x"]])
def test_block_plan_refuses_unknown_kinds(kinds):
    with pytest.raises(CheckError, match="lists device kinds"):
        plan({"name": "b", "primitive": "block", "kinds": kinds})


def test_block_check_finds_a_device_outside_its_ring(drawing, kit):
    block, tail, load = two_rows(drawing)
    block.route()
    cell = block.finish()
    entry = {"name": "block", "primitive": "block"}
    problems, _ = check_cell(kit, drawing.layout, cell, entry)
    assert problems == []
    # a copy of the tail whose ring diffusion is gone
    loose = matched_rows(drawing, "nmos", TAIL, name="loose")
    ring = db.Region(loose.cell.shapes(drawing.index("Activ"))).merged()
    ringless = [polygon for polygon in ring.each() if polygon.holes() == 0]
    loose.cell.shapes(drawing.index("Activ")).clear()
    for polygon in ringless:
        loose.cell.shapes(drawing.index("Activ")).insert(polygon)
    cell.insert(db.DCellInstArray(loose.cell.cell_index(), db.DTrans(db.DVector(0, -40))))
    problems, _ = check_cell(kit, drawing.layout, cell, entry)
    assert any("lie in no closed p+ ring" in problem for problem in problems)


def test_guarded_device_gives_whole_tracks(drawing):
    placed = guarded_device(drawing, "nmos", db.DBox(0, 0, 10, 6), 0.5, 2.0, 1.0)
    label = placed.terminals["d"].box
    track = placed.pieces["d"][0].box
    assert track.height() == pytest.approx(label.height())
    assert track.width() > 3 * label.width()


def test_free_column_nearest_to_a_point(drawing):
    block = Assembly(drawing, "block", ["x"])
    span = db.DBox(0, 0, 10, 1)
    assert block.free_x(span, 0, 5) == pytest.approx(0.15)
    assert block.free_x(span, 0, 5, near=4.0) == pytest.approx(4.05)
    block.obstacles["Metal3"].insert(db.Region(db.DBox(3.9, 0, 4.2, 5).to_itype(drawing.layout.dbu)))
    assert block.free_x(span, 0, 5, near=4.0) == pytest.approx(3.45)


def test_pads_only_where_a_column_lands_on_metal1(drawing):
    block = Assembly(drawing, "block", ["x"])
    span = db.DBox(0, 0, 1.0, 1)
    block.obstacles["Metal2"].insert(db.Region(db.DBox(0, 4.8, 1.0, 5.1).to_itype(drawing.layout.dbu)))
    # a Metal2 shape near the top end blocks a pad there, but no pad is wanted there
    assert block.free_x(span, 0, 5, pads=[0.0]) is not None
    assert block.free_x(span, 0, 5, pads=[0.0, 5.0]) is None


def test_centred_row_over_a_wider_child(drawing):
    block = Assembly(drawing, "block", ["x"])
    wide = block.place(matched_rows(drawing, "nmos", TAIL * 1, name="wide"), 0, 0, {"x": "x", "y": "y", "bias": "b"})
    small = matched_rows(drawing, "pmos", DIODE, name="small")
    other = matched_rows(drawing, "pmos", DIODE, name="other")
    boxes = centred_row(block, wide, [(small, {"d": "d1"}), (other, {"d": "d2"})], gap=1.0)
    assert boxes[1].left - boxes[0].right == pytest.approx(1.0)
    assert boxes[0].bottom == pytest.approx(wide.top + 1.0)
    middle = (boxes[0].left + boxes[1].right) / 2
    assert middle == pytest.approx(wide.center().x, abs=drawing.kit.grid)


@pytest.mark.parametrize("dummies", [0, -1, 1.5, True, "1"])
def test_dummy_count_refused(dummies):
    with pytest.raises(PrimitiveError, match="at least one dummy at each end"):
        check_dummies(dummies)


def test_guard_width_defaults(drawing):
    assert guard_width(drawing, "nmos") == 0.5
    assert guard_width(drawing, "pmos") == 1.0
    with pytest.raises(PrimitiveError, match="width of an ntap1"):
        guard_width(drawing, "pmos", 0.5)


def test_logic_rows_without_dummies(drawing, kit):
    placed = matched_rows(drawing, "nmos", [(1.0, 0.45, 1, [{"source": "vss", "drain": "y", "gate": "a"}])], dummies=0)
    entry = {"name": placed.cell.name, "primitive": "matched_rows", "kind": "nmos", "dummies": 0,
             "rows": [{"w": 1.0, "l": 0.45, "fingers": 1, "units": ["vss y a"]}]}
    problems, summary = check_cell(kit, drawing.layout, placed.cell, entry)
    assert problems == [] and "1 nmos segment" in summary


# channels between children, packed trunks, named nets

def test_flipped_child_reaches_a_channel_below_it(drawing):
    block = Assembly(drawing, "block", ["x", "bias", "d", "vdd", "vss"])
    tail = matched_rows(drawing, "nmos", TAIL, name="tail")
    load = matched_rows(drawing, "pmos", DIODE, name="load")
    box = block.place(tail, 0.0, 0.0, {"x": "x", "y": "d", "bias": "bias"})
    channel = box.top + 1.0
    ceiling = channel + 8 * 0.6
    block.place(load, 0.0, ceiling + 1.0, {"d": "d"}, flip=True)
    block.route(channel=channel, ceiling=ceiling, packed=True)
    cell = block.finish()
    flipped = [inst for inst in cell.each_inst() if inst.cell.name == "load"][0]
    assert flipped.trans.is_mirror()
    assert flipped.dbbox().bottom == pytest.approx(ceiling + 1.0)
    for net, pieces in block.pieces.items():
        for piece in pieces:
            assert reaches(drawing, cell, net, piece.layer, piece.box), f"{net} at {piece.box}"


def test_trunks_above_the_ceiling_are_refused(drawing):
    block = Assembly(drawing, "block", ["x", "bias", "d", "vdd", "vss"])
    tail = matched_rows(drawing, "nmos", TAIL, name="tail")
    load = matched_rows(drawing, "pmos", DIODE, name="load")
    box = block.place(tail, 0.0, 0.0, {"x": "x", "y": "d", "bias": "bias"})
    # far to the right, so that d needs a trunk
    block.place(load, 60.0, box.top + 4.0, {"d": "d"}, flip=True)
    with pytest.raises(AssemblyError, match="ceiling"):
        block.route(channel=box.top + 1.0, ceiling=box.top + 1.2, packed=True)


def four_tails(drawing, packed):
    block = Assembly(drawing, "block", ["vss"])
    tail = matched_rows(drawing, "nmos", TAIL, name="tail")
    for x, net in ((0.0, "p"), (30.0, "p"), (100.0, "q"), (130.0, "q")):
        block.place(tail, x, 0.0 if x in (0.0, 100.0) else 12.0, {"x": net, "y": net, "bias": f"{net}b"})
    block.route(packed=packed)
    return block


def test_packed_trunks_share_tracks_where_their_spans_allow(drawing):
    # p and q, and their gates, lie far apart; vss spans all four
    assert four_tails(drawing, packed=False).trunks == 5
    packed = four_tails(drawing, packed=True)
    assert packed.trunks == 3
    cell = packed.finish()
    for net, pieces in packed.pieces.items():
        if net == "vss":
            for piece in pieces:
                assert reaches(drawing, cell, net, piece.layer, piece.box)


def test_named_net_gets_a_text_without_a_pin(drawing):
    block = Assembly(drawing, "block", ["x", "bias", "vdd", "vss"], named=["d"])
    tail = matched_rows(drawing, "nmos", TAIL, name="tail")
    load = matched_rows(drawing, "pmos", DIODE, name="load")
    stack(block, [(tail, {"x": "x", "y": "d", "bias": "bias"}), (load, {"d": "d"})])
    block.route()
    cell = block.finish()
    texts = [text.text.string for text in cell.shapes(drawing.index("Metal3", "text")).each()]
    assert sorted(texts) == ["bias", "d", "vdd", "vss", "x"]
    assert cell.shapes(drawing.index("Metal3", "pin")).size() == 4


def test_a_net_both_named_and_a_port_is_refused(drawing):
    with pytest.raises(AssemblyError, match="as a port and an inner net"):
        Assembly(drawing, "block", ["x"], named=["x"])


def test_a_trunk_of_one_stub_keeps_metal4_area(drawing):
    inner = Assembly(drawing, "inner", ["x", "bias", "d", "vss"])
    tail = matched_rows(drawing, "nmos", TAIL, name="tail")
    inner.place(tail, 0.0, 0.0, {"x": "x", "y": "d", "bias": "bias"})
    inner.route()
    outer = Assembly(drawing, "outer", ["x"])
    outer.place(inner.placed(), 0.0, 0.0, {"x": "x", "bias": "b", "d": "d"})
    outer.route()
    cell = outer.finish()
    trunks = [box for box in drawing.shapes_of(cell, "Metal4")]
    assert trunks and all(box.width() * box.height() >= drawing.rule("Mn_d") - 1e-9 for box in trunks)


def test_preferred_column_is_taken_where_free(drawing):
    block = Assembly(drawing, "block", ["vss"])
    tail = matched_rows(drawing, "nmos", TAIL, name="tail")
    block.place(tail, 0.0, 0.0, {"x": "p", "y": "p", "bias": "pb"})
    block.place(tail, 30.0, 12.0, {"x": "p", "y": "p", "bias": "pb"})
    wanted = []

    def prefer(net, piece):
        if net != "pb":
            return None
        # a place of the search's grid near the middle of the track, away from the other nets' columns
        wanted.append(drawing.snap(piece.box.left + 0.15 + int(piece.box.width() / 2 / 0.3) * 0.3))
        return wanted[-1]

    block.route(packed=True, prefer=prefer)
    cuts = {round(box.center().x, 3) for box in drawing.shapes_of(block.cell, "Via2")}
    assert len(wanted) == 2 and set(wanted) <= cuts


def test_a_supply_takes_its_whole_band(drawing):
    block = Assembly(drawing, "block", ["vss"])
    tail = matched_rows(drawing, "nmos", TAIL, name="tail")
    block.place(tail, 0.0, 0.0, {"x": "p", "y": "p", "bias": "pb"})
    block.place(tail, 30.0, 12.0, {"x": "p", "y": "p", "bias": "pb"})
    block.route(packed=True, bands={None: (0, 4), "vss": (4, 7)}, whole=("vss",))
    heights = sorted(round(box.height(), 3) for box in drawing.shapes_of(block.cell, "Metal4"))
    assert heights[-1] == pytest.approx(3 * 0.6 - 0.3)
    assert block.trunks == 7


def test_a_whole_band_needs_a_band(drawing):
    block = Assembly(drawing, "block", ["vss"])
    tail = matched_rows(drawing, "nmos", TAIL, name="tail")
    block.place(tail, 0.0, 0.0, {"x": "p", "y": "p", "bias": "pb"})
    with pytest.raises(AssemblyError, match="has none"):
        block.route(packed=True, whole=("vss",))


def test_a_band_too_small_is_refused(drawing):
    block = Assembly(drawing, "block", ["vss"])
    tail = matched_rows(drawing, "nmos", TAIL, name="tail")
    block.place(tail, 0.0, 0.0, {"x": "p", "y": "p", "bias": "pb"})
    block.place(tail, 30.0, 12.0, {"x": "p", "y": "p", "bias": "pb"})
    # p and pb overlap in x, so one track cannot hold both
    with pytest.raises(AssemblyError, match="holds no free track"):
        block.route(packed=True, bands={None: (0, 1), "vss": (1, 2)})
