import klayout.db as db
import pytest

from ortho_track.devices import DeviceError
from ortho_track.primitives import PrimitiveError, common_centroid_pair, guard_ring, guarded_device, transmission_gate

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
