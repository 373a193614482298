import klayout.db as db

from .base import check_width


def _sides(inner, width):
    outer = inner.enlarged(width, width)
    return outer, [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]


def draw_ring(drawing, cell, tap, inner, width):
    """One diffusion ring around inner: tap 'p' is p+ in the substrate, 'n' is n+ for an n-well."""
    check_width(drawing, width, tap)
    outer, sides = _sides(inner, width)
    dbu = drawing.layout.dbu
    ring = db.Region(outer.to_itype(dbu)) - db.Region(inner.to_itype(dbu))
    cell.shapes(drawing.index("Activ")).insert(ring)
    cell.shapes(drawing.index("Metal1")).insert(ring)
    if tap == "p":
        grow = drawing.rule("pSD_c1")
        implant = db.Region(outer.enlarged(grow, grow).to_itype(dbu)) - db.Region(inner.enlarged(-grow, -grow).to_itype(dbu))
        cell.shapes(drawing.index("pSD")).insert(implant)
    space = drawing.rule("Cnt_b1")
    enclosure = drawing.rule("Cnt_c")
    for index, side in enumerate(sides):
        if index >= 2:
            side = db.DBox(side.left, side.bottom + space / 2, side.right, side.top - space / 2)
        drawing.contacts(cell, side, enclosure)
    return outer, sides


def ring_well(drawing, cell, inner, width, filled):
    grow = drawing.rule("NW_e")
    outer = inner.enlarged(width + grow, width + grow)
    if filled:
        drawing.box(cell, "NWell", outer)
    else:
        dbu = drawing.layout.dbu
        hole = inner.enlarged(-grow, -grow)
        cell.shapes(drawing.index("NWell")).insert(db.Region(outer.to_itype(dbu)) - db.Region(hole.to_itype(dbu)))
    return outer


def well_gap(drawing):
    # n-well edge to p+ ring, plus the well's enclosure of its own n+ ring
    return drawing.snap(max(drawing.rule("NW_c"), drawing.rule("NW_d")) + drawing.rule("NW_e") + 0.3)


def draw_guard(drawing, cell, kind, inner, width):
    """The rings of one guard of the given kind around inner, labelled; returns the terminals and the ring sides."""
    terminals = {}
    tap = "n" if kind == "pmos" else "p"
    outer, sides = draw_ring(drawing, cell, tap, inner, width)
    bulk = "vdd" if kind == "pmos" else "vss"
    terminals[bulk] = drawing.label(cell, bulk, "Metal1", sides[0])
    if kind == "pmos":
        ring_well(drawing, cell, inner, width, filled=True)
    if kind == "substrate":
        # the n-well ring keeps its own spacing to the p+ ring and the well rules
        gap = well_gap(drawing)
        well_inner = outer.enlarged(gap, gap)
        _, well_sides = draw_ring(drawing, cell, "n", well_inner, width)
        ring_well(drawing, cell, well_inner, width, filled=False)
        terminals["vdd"] = drawing.label(cell, "vdd", "Metal1", well_sides[0])
    return terminals, outer
