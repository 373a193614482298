import klayout.db as db

from ..devices import fmt
from ..geometry import Placed
from .base import RING_GAP, PrimitiveError, check_positive, check_width
from .guards import draw_guard

# poly space between segments, wide enough that the implant, EXTBlock and SalBlock of neighbours stay apart
SEGMENT_SPACE = 1.0


def check_resistor(kit, w, length, count, dummies=1):
    check_positive(kit, w, "W")
    check_positive(kit, length, "segment length")
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise PrimitiveError(f"segment count {count!r} is not a whole number of at least 1")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 1:
        raise PrimitiveError(f"{dummies!r} dummies: a resistor needs at least one dummy at each end")
    least_w, least_l = kit.rule("rppd_minW"), kit.rule("rppd_minL")
    if w < least_w - 1e-9:
        raise PrimitiveError(f"W {w} um is below the kit's minimum of {least_w} um for rppd")
    if length < least_l - 1e-9:
        raise PrimitiveError(f"segment length {length} um is below the kit's minimum of {least_l} um for rppd")


def drawn_resistance(kit, w, length, count):
    """Resistance at the typical corner from the kit's sheet and end resistances, in ohm. The kit's model
    widens the body by its lwd twice (in the subcircuit and again in the r3_cmc model)."""
    sheet = kit.rule("rppdG2_rspec")
    end = kit.rule("rppd_rzspec") * 1e6
    w_eff = w + 2 * kit.rule("rppdG2_lwd")
    return count * (sheet * length / w_eff + 2 * end / w)


def segmented_resistor(drawing, w, length, count, dummies=1, ring=0.5, name=None):
    """Segmented rppd resistor: count segments of w by length in a row, joined in series by Metal1 at
    alternate ends, with dummies at both ends tied to the substrate ring."""
    kit = drawing.kit
    check_resistor(kit, w, length, count, dummies)
    check_width(drawing, ring)
    params = {"w": fmt(w), "l": fmt(length), "b": "0", "ps": fmt(kit.rule("rppd_minPS"))}
    with drawing.new_cell(name or "resistor") as cell:
        device = drawing.pcell("rppd", params)
        heads = sorted(drawing.shapes_of(device, "Metal1"), key=lambda box: box.bottom)
        if len(heads) != 2:
            raise PrimitiveError(f"rppd PCell has {len(heads)} Metal1 heads, not 2")
        pitch = drawing.snap(w + SEGMENT_SPACE)
        total = count + 2 * dummies
        placed = []
        for index in range(total):
            trans = db.DTrans(db.DVector(index * pitch, 0))
            cell.insert(db.DCellInstArray(device.cell_index(), trans))
            placed.append([box.transformed(trans) for box in heads])
        bbox = cell.dbbox()
        inner = drawing.snapped(bbox.enlarged(RING_GAP, RING_GAP))
        terminals, outer = draw_guard(drawing, cell, "nmos", inner, ring)

        # series joints at alternate ends
        active = placed[dummies:dummies + count]
        for index in range(count - 1):
            end = 0 if index % 2 else 1
            left, right = active[index][end], active[index + 1][end]
            drawing.box(cell, "Metal1", db.DBox(left.left, left.bottom, right.right, left.top))
        terminals["a"] = drawing.label(cell, "a", "Metal1", active[0][0])
        terminals["b"] = drawing.label(cell, "b", "Metal1", active[-1][0 if count % 2 == 0 else 1])

        # dummies tied to the ring at both heads
        for dummy in placed[:dummies] + placed[dummies + count:]:
            bottom, top = dummy
            drawing.box(cell, "Metal1", db.DBox(bottom.left, inner.bottom - ring / 2, bottom.right, bottom.top))
            drawing.box(cell, "Metal1", db.DBox(top.left, top.bottom, top.right, inner.top + ring / 2))
    return Placed(cell, terminals)
