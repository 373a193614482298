from ..devices import check_mos
from ..geometry import Placed
from .base import BULK, SEGMENT_GAP, PrimitiveError, check_dummies, check_fingers, check_kind, guard_width
from .rows import Row, ringed_row, row_pieces

TERMINALS = ("source", "drain", "gate")


def check_units(units, index):
    if not isinstance(units, (list, tuple)) or not units:
        raise PrimitiveError(f"row {index + 1} has no unit")
    for unit in units:
        if not isinstance(unit, dict) or set(unit) != set(TERMINALS):
            raise PrimitiveError(f"row {index + 1}: unit {unit!r} must give exactly a source, a drain and a gate net")
        for terminal in TERMINALS:
            if not isinstance(unit[terminal], str) or not unit[terminal].strip() or " " in unit[terminal]:
                raise PrimitiveError(f"row {index + 1}: {terminal} net {unit[terminal]!r} is not a net name")


def matched_rows(drawing, kind, rows, dummies=1, ring=None, top_nets=None, bottom_nets=None, name=None):
    """Rows of unit devices of one kind side by side inside one guard ring, each row with dummies at both ends.
    Each row is (w, l, fingers, units): a unit is one PCell of fingers gate fingers of width w, whose source,
    drain and gate nets a dict gives. Parallel units of one device are joined by their tracks. Rows of logic,
    whose matching does not matter, may have no dummies."""
    check_kind(kind)
    if not isinstance(rows, (list, tuple)) or not rows:
        raise PrimitiveError("matched rows need at least one row")
    check_dummies(dummies, least=0)
    ring = guard_width(drawing, kind, ring)
    for index, row in enumerate(rows):
        if not isinstance(row, (list, tuple)) or len(row) != 4:
            raise PrimitiveError(f"row {index + 1} is not (w, l, fingers, units)")
        w, l, fingers, units = row
        check_fingers(fingers)
        check_mos(drawing.kit, kind, w * fingers, l, fingers)
        check_units(units, index)
    bulk = BULK[kind]
    above = {unit[terminal] for *_, units in rows for unit in units for terminal in ("source", "drain")} | {bulk}
    below = {unit["gate"] for *_, units in rows for unit in units} | {bulk}
    for given, wanted, where in ((top_nets, above, "above"), (bottom_nets, below, "below")):
        if given is not None and set(given) != wanted:
            raise PrimitiveError(f"the tracks {where} the rows must be {', '.join(sorted(wanted))}, "
                                 f"not {', '.join(given)}")
    dummy = {"source": bulk, "drain": bulk, "gate": bulk}
    with drawing.new_cell(name or f"rows_{kind}") as cell:
        placed = []
        x = 0.0
        for w, l, fingers, units in rows:
            segments = [dummy] * dummies + [dict(unit) for unit in units] + [dummy] * dummies
            row = Row(drawing, cell, kind, w, l, fingers, segments, x)
            placed.append(row)
            x = row.bbox.right + SEGMENT_GAP
        terminals, inner, above, below = ringed_row(drawing, cell, placed, kind, ring, top_nets=top_nets,
                                                    bottom_nets=bottom_nets)
    return Placed(cell, terminals, row_pieces(terminals, inner, above + below, bulk))
