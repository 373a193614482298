import klayout.db as db
import pytest

from ortho_track.kit import METALS, VIAS, KitError


def area(drawing, cell, layer):
    return db.Region(cell.shapes(drawing.index(layer))).area() * drawing.layout.dbu ** 2


def test_pad_sizes(drawing):
    assert drawing.pad_size("Metal1", "Metal2") == pytest.approx(0.38)
    assert drawing.pad_size("Metal2", "Metal1") == pytest.approx(0.38)
    assert drawing.pad_size("Metal5", "TopMetal1") == pytest.approx(1.64)
    assert drawing.pad_size("Metal1", "TopMetal2") == pytest.approx(2.0)


@pytest.mark.parametrize("bottom, top", [(METALS[i], METALS[j]) for i in range(len(METALS)) for j in range(i + 1, len(METALS))])
def test_stack_between_any_two_metals(drawing, bottom, top):
    cell = drawing.layout.create_cell("stack")
    size = drawing.pad_size(bottom, top)
    drawing.via_stack(cell, bottom, top, db.DBox(0, 0, size, size))
    low, high = METALS.index(bottom), METALS.index(top)
    for via in VIAS:
        cuts = db.Region(cell.shapes(drawing.index(via))).count()
        assert (cuts > 0) == (via in VIAS[low:high])
    for metal in METALS[low:high + 1]:
        width, least = drawing.metal_rules(metal)
        assert area(drawing, cell, metal) >= least - 1e-6


def test_small_pad_grows_to_least_area(drawing):
    cell = drawing.layout.create_cell("pad")
    drawing.via_stack(cell, "Metal1", "Metal2", db.DBox(0, 0, 0.3, 0.3))
    assert area(drawing, cell, "Metal1") == pytest.approx(0.09)
    assert 0.144 <= area(drawing, cell, "Metal2") < 0.16
    box = db.Region(cell.shapes(drawing.index("Metal2"))).bbox().to_dtype(drawing.layout.dbu)
    assert box.height() == pytest.approx(0.3)


def test_stack_rejects(drawing):
    cell = drawing.layout.create_cell("bad")
    with pytest.raises(KitError, match="narrower"):
        drawing.via_stack(cell, "Metal5", "TopMetal1", db.DBox(0, 0, 1.63, 1.63))
    drawing.via_stack(cell, "Metal5", "TopMetal1", db.DBox(0, 0, 1.64, 1.64))
    with pytest.raises(KitError, match="not a metal"):
        drawing.via_stack(cell, "Metal1", "Poly", db.DBox(0, 0, 1, 1))
    with pytest.raises(KitError, match="two different metals"):
        drawing.via_stack(cell, "Metal2", "Metal2", db.DBox(0, 0, 1, 1))
    with pytest.raises(KitError, match="too small"):
        drawing.via_stack(cell, "Metal1", "Metal2", db.DBox(0, 0, 0.2, 0.2))


def test_wire(drawing):
    cell = drawing.layout.create_cell("wire")
    box = drawing.wire(cell, "Metal3", (0, 0), (10, 0), 0.2)
    assert (box.width(), box.height()) == pytest.approx((10.2, 0.2))
    with pytest.raises(KitError, match="narrower"):
        drawing.wire(cell, "Metal3", (0, 0), (10, 0), 0.195)
    with pytest.raises(KitError, match="horizontally or vertically"):
        drawing.wire(cell, "Metal3", (0, 0), (10, 1), 0.2)
    with pytest.raises(KitError, match="not a routing layer"):
        drawing.wire(cell, "Activ", (0, 0), (10, 0), 0.2)


def test_pad_grows_along_its_track(drawing):
    cell = drawing.layout.create_cell("along")
    drawing.via_stack(cell, "Metal1", "Metal2", db.DBox(0, 0, 0.3, 0.3), along="y")
    box = db.Region(cell.shapes(drawing.index("Metal2"))).bbox().to_dtype(drawing.layout.dbu)
    assert box.width() == pytest.approx(0.3)
    assert box.height() > 0.47
    with pytest.raises(KitError, match="along x or y"):
        drawing.via_stack(cell, "Metal1", "Metal2", db.DBox(0, 0, 0.3, 0.3), along="z")
