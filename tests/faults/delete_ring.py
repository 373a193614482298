# deliberate test bug: deletes the guard ring of one cell from a built GDS, in place, so that the geometry
# check must fail on it; signoff runs it on its copy of the build
import sys

import klayout.db as db

# Activ, pSD, Metal1 and Cont of the kit's layer table
RING_LAYERS = [(1, 0), (14, 0), (8, 0)]
CONTACT = (6, 0)


def is_ring(shape):
    # GDS keeps no holes, so a ring comes back as one polygon with a cut line until it is merged
    if not shape.is_polygon():
        return False
    region = db.Region(shape.polygon)
    region.merge()
    return any(polygon.holes() > 0 for polygon in region.each())


def delete_ring(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    activ = top.shapes(layout.find_layer(*RING_LAYERS[0]))
    rings = [shape.polygon for shape in activ.each() if is_ring(shape)]
    if not rings:
        raise SystemExit(f"{path} holds no ring on Activ in its top cell")
    ring = db.Region(rings[0])
    removed = 0
    for layer in RING_LAYERS:
        shapes = top.shapes(layout.find_layer(*layer))
        for shape in list(shapes.each()):
            if is_ring(shape) and not db.Region(shape.polygon).overlapping(ring).is_empty():
                shapes.erase(shape)
                removed += 1
    contacts = top.shapes(layout.find_layer(*CONTACT))
    for shape in list(contacts.each()):
        if not db.Region(shape.polygon).inside(ring).is_empty():
            contacts.erase(shape)
            removed += 1
    layout.write(path)
    return removed


if __name__ == "__main__":
    for path in sys.argv[1:]:
        print(f"deleted the ring of {path}: {delete_ring(path)} shapes")
