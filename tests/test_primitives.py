import klayout.db as db
import pytest

from ortho_track.devices import DeviceError
from ortho_track.primitives import (PrimitiveError, capacitor_array, cascoded_mirror, common_centroid_pair, guard_ring, guarded_device,
                                    segmented_resistor, transmission_gate)
from ortho_track.primitives.capacitors import drawn_capacitance
from ortho_track.primitives.mirrors import mirror_pattern
from ortho_track.primitives.resistors import drawn_resistance

BOX = db.DBox(0, 0, 10, 6)

PAIR_ERRORS = [
    pytest.param({"pattern": "ABAB"}, "does not share one centroid", id="abab"),
    pytest.param({"pattern": "AAB"}, "different sizes", id="aab"),
    pytest.param({"pattern": "ABC"}, "not made of A and B", id="abc"),
    pytest.param({"pattern": ""}, "not made of A and B", id="empty"),
    pytest.param({"dummies": 0}, "at least one dummy", id="no-dummy"),
    pytest.param({"ring": 0.29}, "below 0.30 um", id="thin-ring"),
    pytest.param({"kind": "x"}, "kind 'x'", id="unknown-kind"),
    pytest.param({"kind": "n"}, "kind 'n' is not nmos or pmos", id="short-kind-name"),
    pytest.param({"fingers": 3}, "do not share out", id="odd-fingers"),
    pytest.param({"kind": "pmos", "ring": 0.995}, "width of an ntap1", id="thin-well-ring"),
]

GUARD_ERRORS = [
    pytest.param(lambda drawing: guarded_device(drawing, "x", BOX, 0.5, 2.0, 1.0), "kind 'x'", id="device-unknown-kind"),
    pytest.param(lambda drawing: guarded_device(drawing, "nmos", BOX, 0.29, 2.0, 1.0), "below 0.30 um", id="device-thin-ring"),
    pytest.param(lambda drawing: guard_ring(drawing, "x", BOX, 0.5), "kind 'x'", id="ring-unknown-kind"),
    pytest.param(lambda drawing: guard_ring(drawing, "n", BOX, 0.5), "not nmos, pmos or substrate", id="ring-short-kind-name"),
    pytest.param(lambda drawing: guard_ring(drawing, "nmos", db.DBox(), 0.5), "empty", id="ring-empty-box"),
    pytest.param(lambda drawing: guard_ring(drawing, "nmos", db.DBox(0, 0, 0, 6), 0.5), "empty", id="ring-flat-box"),
    pytest.param(lambda drawing: guard_ring(drawing, "nmos", BOX, 0.29), "below 0.30 um", id="ring-thin"),
]

LATE_ERRORS = [
    pytest.param(lambda drawing: guarded_device(drawing, "nmos", db.DBox(0, 0, 1, 1), 0.5, 2.0, 1.0),
                 PrimitiveError, "does not hold its device", id="guard-small-box"),
    pytest.param(lambda drawing: guarded_device(drawing, "nmos", BOX, 0.5, 2.0, 0.3),
                 DeviceError, "L 0.3 um is below", id="guard-short-device"),
    pytest.param(lambda drawing: common_centroid_pair(drawing, "nmos", 0.29, 1.0),
                 DeviceError, "below the kit's minimum", id="pair-narrow-device"),
    pytest.param(lambda drawing: transmission_gate(drawing, 0.29, 4.0),
                 DeviceError, "below the kit's minimum", id="tgate-narrow-device"),
    pytest.param(lambda drawing: transmission_gate(drawing, 2.0, 4.0, ring=0.29),
                 PrimitiveError, "below 0.30 um", id="tgate-thin-ring"),
]


@pytest.mark.parametrize("change, message", PAIR_ERRORS)
def test_pair_rejected(drawing, change, message):
    before = len(list(drawing.layout.each_cell()))
    arguments = {"kind": "nmos", "w": 1.0, "l": 1.0, **change}
    with pytest.raises(PrimitiveError, match=message):
        common_centroid_pair(drawing, **arguments)
    assert len(list(drawing.layout.each_cell())) == before


@pytest.mark.parametrize("pattern", ["ABBA", "BAAB", "ABBAABBA", "abba"])
def test_pair_pattern_accepted(drawing, pattern):
    fingers = pattern.upper().count("A")
    assert common_centroid_pair(drawing, "nmos", 1.0, 1.0, fingers=fingers, pattern=pattern).cell.name == "pair_nmos"


def test_pair_ring_at_minimum(drawing):
    assert "vss" in common_centroid_pair(drawing, "nmos", 1.0, 1.0, ring=0.30).terminals


@pytest.mark.parametrize("draw, message", GUARD_ERRORS)
def test_guard_rejected(drawing, draw, message):
    before = len(list(drawing.layout.each_cell()))
    with pytest.raises(PrimitiveError, match=message):
        draw(drawing)
    assert len(list(drawing.layout.each_cell())) == before


def test_guard_ring_at_minimum(drawing):
    assert set(guard_ring(drawing, "nmos", BOX, 0.30).terminals) == {"vss"}
    assert set(guard_ring(drawing, "pmos", BOX, 1.0).terminals) == {"vdd"}
    assert common_centroid_pair(drawing, "pmos", 1.0, 1.0, ring=1.0).cell.name == "pair_pmos"


@pytest.mark.parametrize("draw", [
    pytest.param(lambda drawing: guard_ring(drawing, "pmos", BOX, 0.995), id="pmos-ring"),
    pytest.param(lambda drawing: guard_ring(drawing, "substrate", BOX, 0.995), id="substrate-ring"),
    pytest.param(lambda drawing: guarded_device(drawing, "pmos", BOX, 0.995, 2.0, 1.0), id="guarded-pmos"),
    pytest.param(lambda drawing: transmission_gate(drawing, 2.0, 4.0, well_ring=0.995), id="tgate-well"),
])
def test_well_ring_below_ntap_width(drawing, draw):
    before = len(list(drawing.layout.each_cell()))
    with pytest.raises(PrimitiveError, match="width of an ntap1"):
        draw(drawing)
    assert len(list(drawing.layout.each_cell())) == before


@pytest.mark.parametrize("draw, error, message", LATE_ERRORS)
def test_late_error_draws_nothing(drawing, draw, error, message):
    before = len(list(drawing.layout.each_cell()))
    with pytest.raises(error, match=message):
        draw(drawing)
    assert len(list(drawing.layout.each_cell())) == before


def test_failed_cell_keeps_earlier_cells(drawing):
    placed = transmission_gate(drawing, 2.0, 4.0, name="kept")
    before = sorted(cell.name for cell in drawing.layout.each_cell())
    with pytest.raises(PrimitiveError):
        guarded_device(drawing, "nmos", db.DBox(0, 0, 1, 1), 0.5, 2.0, 1.0)
    assert sorted(cell.name for cell in drawing.layout.each_cell()) == before
    assert not placed.cell.bbox().empty()


@pytest.mark.parametrize("draw", [
    pytest.param(lambda drawing: transmission_gate(drawing, 2.0, 4.0, fingers=0), id="tgate"),
    pytest.param(lambda drawing: guarded_device(drawing, "nmos", BOX, 0.5, 2.0, 1.0, fingers=0), id="guard"),
    pytest.param(lambda drawing: common_centroid_pair(drawing, "nmos", 1.0, 1.0, fingers=0), id="pair"),
])
def test_no_fingers_rejected(drawing, draw):
    with pytest.raises(DeviceError, match="finger count 0"):
        draw(drawing)


MIRROR = {"kind": "nmos", "w": 2.0, "l": 2.0, "wc": 2.0, "lc": 1.0, "ratios": [4]}

MIRROR_ERRORS = [
    pytest.param({"w": 0}, PrimitiveError, "W 0 is not a positive size", id="zero-w"),
    pytest.param({"l": -1.0}, PrimitiveError, "L -1.0 is not a positive size", id="negative-l"),
    pytest.param({"wc": 0.0}, PrimitiveError, "cascode W 0.0 is not a positive size", id="zero-cascode-w"),
    pytest.param({"lc": "1u"}, PrimitiveError, "cascode L '1u' is not a positive size", id="text-cascode-l"),
    pytest.param({"ratios": [2.5]}, PrimitiveError, "ratio 2.5 is not a whole number", id="half-ratio"),
    pytest.param({"ratios": [0]}, PrimitiveError, "ratio 0 is not a whole number of at least 1", id="zero-ratio"),
    pytest.param({"ratios": [-4]}, PrimitiveError, "ratio -4 is not a whole number", id="negative-ratio"),
    pytest.param({"ratios": ["4"]}, PrimitiveError, "ratio '4' is not a whole number", id="text-ratio"),
    pytest.param({"ratios": []}, PrimitiveError, "at least one output", id="no-output"),
    pytest.param({"pattern": "BBXBB"}, PrimitiveError, "unknown letter X", id="unknown-letter"),
    pytest.param({"pattern": "BABB"}, PrimitiveError, "has 3 units of B, which needs 4", id="short-pattern"),
    pytest.param({"pattern": ""}, PrimitiveError, "not a string of unit letters", id="empty-pattern"),
    pytest.param({"dummies": 0}, PrimitiveError, "at least one dummy", id="no-dummy"),
    pytest.param({"kind": "n"}, PrimitiveError, "kind 'n' is not nmos or pmos", id="short-kind-name"),
    pytest.param({"ring": 0.29}, PrimitiveError, "below 0.30 um", id="thin-ring"),
    pytest.param({"kind": "pmos", "ring": 0.995}, PrimitiveError, "width of an ntap1", id="thin-well-ring"),
    pytest.param({"w": 2.002}, PrimitiveError, "W 2.002 um is off the 0.005 um grid", id="off-grid-w"),
    pytest.param({"lc": 0.4}, DeviceError, "L 0.4 um is below the kit's minimum of 0.45", id="short-cascode"),
    pytest.param({"fingers": 0}, DeviceError, "finger count 0", id="no-finger"),
]


@pytest.mark.parametrize("change, error, message", MIRROR_ERRORS)
def test_mirror_rejected(drawing, change, error, message):
    before = len(list(drawing.layout.each_cell()))
    with pytest.raises(error, match=message):
        cascoded_mirror(drawing, **{**MIRROR, **change})
    assert len(list(drawing.layout.each_cell())) == before


@pytest.mark.parametrize("ratios, pattern", [
    pytest.param([4], "BBABB", id="ratio-4"),
    pytest.param([2, 2], "BCACB", id="two-outputs"),
    pytest.param([1], "AB", id="ratio-1"),
    pytest.param([1, 1], "ABC", id="three-odd-counts"),
    pytest.param([4.0], "BBABB", id="whole-float"),
])
def test_mirror_pattern(ratios, pattern):
    assert mirror_pattern(ratios) == pattern


@pytest.mark.parametrize("ratios", [[4], [2, 2], [2, 4], [6]])
def test_mirror_pattern_common_centroid(ratios):
    pattern = mirror_pattern(ratios)
    centres = {letter: sum(i for i, c in enumerate(pattern) if c == letter) / pattern.count(letter)
               for letter in set(pattern)}
    assert set(centres.values()) == {(len(pattern) - 1) / 2}


def test_mirror_given_pattern(drawing):
    placed = cascoded_mirror(drawing, **{**MIRROR, "pattern": "bbabb"})
    assert set(placed.terminals) == {"in", "out1", "vcasc", "vss"}


RESISTOR = {"w": 1.0, "length": 10.0, "count": 3}

RESISTOR_ERRORS = [
    pytest.param({"w": 0}, "W 0 is not a positive size", id="zero-w"),
    pytest.param({"w": -1.0}, "W -1.0 is not a positive size", id="negative-w"),
    pytest.param({"length": 0.0}, "segment length 0.0 is not a positive size", id="zero-length"),
    pytest.param({"count": 0}, "segment count 0 is not a whole number", id="no-segment"),
    pytest.param({"count": 2.5}, "segment count 2.5 is not a whole number", id="half-segment"),
    pytest.param({"count": -3}, "segment count -3 is not a whole number", id="negative-count"),
    pytest.param({"dummies": 0}, "at least one dummy", id="no-dummy"),
    pytest.param({"w": 1.002}, "off the 0.005 um grid", id="off-grid-w"),
    pytest.param({"length": 10.001}, "off the 0.005 um grid", id="off-grid-length"),
    pytest.param({"w": 0.495}, "W 0.495 um is below the kit's minimum of 0.5 um", id="narrow"),
    pytest.param({"length": 0.495}, "segment length 0.495 um is below the kit's minimum of 0.5 um", id="short"),
    pytest.param({"ring": 0.29}, "below 0.30 um", id="thin-ring"),
]


@pytest.mark.parametrize("change, message", RESISTOR_ERRORS)
def test_resistor_rejected(drawing, change, message):
    before = len(list(drawing.layout.each_cell()))
    with pytest.raises(PrimitiveError, match=message):
        segmented_resistor(drawing, **{**RESISTOR, **change})
    assert len(list(drawing.layout.each_cell())) == before


@pytest.mark.parametrize("w, length, count, hand", [
    # 260 ohm/sq over w + 12 nm, and 35 ohm um at each end of each segment
    pytest.param(1.0, 9.5, 2, 2 * (260 * 9.5 / 1.012 + 2 * 35), id="battery"),
    pytest.param(1.0, 10.1, 3, 3 * (260 * 10.1 / 1.012 + 2 * 35), id="r1"),
    pytest.param(1.0, 28.9, 20, 20 * (260 * 28.9 / 1.012 + 2 * 35), id="r2"),
    pytest.param(2.0, 10.0, 1, 260 * 10 / 2.012 + 2 * 17.5, id="wide"),
])
def test_drawn_resistance(kit, w, length, count, hand):
    assert drawn_resistance(kit, w, length, count) == pytest.approx(hand, rel=1e-3)


def test_drawn_resistance_near_kit_figure(kit):
    # "Kit and tool notes" gives 2628 ohm for w 1 um, l 10 um, extracted with its contacts
    assert drawn_resistance(kit, 1.0, 10.0, 1) == pytest.approx(2628, rel=0.01)


ARRAY = {"unit": 10.0, "assignment": ["ABBA", "BAAB"], "capacitors": "AB"}

ARRAY_ERRORS = [
    pytest.param({"unit": 0}, "unit 0 is not a positive size", id="zero-unit"),
    pytest.param({"unit": -10.0}, "unit -10.0 is not a positive size", id="negative-unit"),
    pytest.param({"unit": 10.002}, "off the 0.005 um grid", id="off-grid-unit"),
    pytest.param({"unit": 3.0}, "below 3.65 um", id="small-unit"),
    pytest.param({"unit": 75.5}, "above 75 um", id="large-unit"),
    pytest.param({"assignment": ["ABXA", "BAAB"]}, "unknown letter X", id="unknown-letter"),
    pytest.param({"assignment": ["abba", "baab"]}, "unknown letter a", id="lower-case"),
    pytest.param({"assignment": ["ABBA", "BAA"]}, "rows of different lengths", id="ragged"),
    pytest.param({"assignment": []}, "not a list of rows", id="empty"),
    pytest.param({"assignment": [""]}, "rows of different lengths", id="empty-row"),
    pytest.param({"assignment": 5}, "not a list of rows", id="garbled"),
    pytest.param({"assignment": ["AAAA"]}, "no unit of capacitor B", id="unused-capacitor"),
    pytest.param({"capacitors": "AA"}, "each capacitor once", id="twin-letters"),
    pytest.param({"capacitors": ""}, "not a string of capacitor letters", id="no-capacitor"),
    pytest.param({"dummy_ring": 0}, "dummy ring 0 is not a whole number of at least 1", id="no-dummy-ring"),
]


@pytest.mark.parametrize("change, message", ARRAY_ERRORS)
def test_array_rejected(drawing, change, message):
    before = len(list(drawing.layout.each_cell()))
    with pytest.raises(PrimitiveError, match=message):
        capacitor_array(drawing, **{**ARRAY, **change})
    assert len(list(drawing.layout.each_cell())) == before


def test_array_rows_as_text(drawing):
    placed = capacitor_array(drawing, 10.0, "AB/BA")
    assert set(placed.terminals) == {"a_top", "a_bottom", "b_top", "b_bottom", "vss"}


@pytest.mark.parametrize("unit, assignment, letter, hand", [
    # 1.5 fF/um2 over the area and 0.04 fF/um along the edge of each unit
    pytest.param(10.5, ["ABBA", "BAAB"], "A", 4 * (1.5 * 10.5 ** 2 + 0.04 * 4 * 10.5), id="cc-a"),
    pytest.param(10.5, ["ABBA", "BAAB"], "B", 4 * (1.5 * 10.5 ** 2 + 0.04 * 4 * 10.5), id="cc-b"),
    pytest.param(12.9, ["AB", "BA"], "A", 2 * (1.5 * 12.9 ** 2 + 0.04 * 4 * 12.9), id="ccoc-a"),
    pytest.param(10.0, ["AAB"], "A", 2 * 151.6, id="kit-unit"),
])
def test_drawn_capacitance(kit, unit, assignment, letter, hand):
    assert drawn_capacitance(kit, unit, assignment)[letter] * 1e15 == pytest.approx(hand, rel=1e-3)


def channel_tracks(drawing, placed):
    """Metal4 tracks of each net, by the Metal3 column that they start from, as (y, right end) pairs."""
    shapes = placed.cell.shapes(drawing.index("Metal4", "drawing"))
    boxes = [shape.dbox for shape in shapes.each()]
    tracks = {}
    for net, terminal in placed.terminals.items():
        left = terminal.box.left
        tracks[net] = sorted((round(box.center().y, 3), round(box.right, 3)) for box in boxes
                             if abs(box.left - left) < 1e-6)
    return tracks


def test_array_plate_tracks_only_where_used(drawing):
    placed = capacitor_array(drawing, 10.5, ["ABBA", "BAAB"])
    tracks = channel_tracks(drawing, placed)

    # two unit rows between two dummy rows: a plate track in the channel of each unit row only
    for net in ("a_top", "a_bottom", "b_top", "b_bottom"):
        assert len(tracks[net]) == 2, net

    # A ends at column 4 in the first row and at column 3 in the second, B the other way round
    a_ends = [right for _, right in sorted(tracks["a_top"], reverse=True)]
    b_ends = [right for _, right in sorted(tracks["b_top"], reverse=True)]
    assert a_ends[0] > b_ends[0] and a_ends[1] < b_ends[1]
    assert a_ends[0] - b_ends[0] == pytest.approx(b_ends[1] - a_ends[1])

    # vss: the dummy track of every row and the shields beside the plate tracks of the two unit rows
    assert len(tracks["vss"]) == 4 + 2 * 4
