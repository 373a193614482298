import klayout.db as db

from ..devices import check_mos
from ..geometry import Placed
from .base import BULK, RING_KINDS, PrimitiveError, check_fingers, check_kind, check_width
from .guards import draw_guard
from .rows import Row, ringed_row, row_pieces


def guard_ring(drawing, kind, box, width, name=None):
    """Guard ring around box: kind 'nmos' (p+ ring), 'pmos' (n-well with an n+ ring) or 'substrate'
    (p+ ring inside an n-well ring)."""
    check_kind(kind, RING_KINDS)
    if box.width() <= 0 or box.height() <= 0:
        raise PrimitiveError(f"enclosed box {box} is empty")
    check_width(drawing, width, "p" if kind == "nmos" else "n")
    with drawing.new_cell(name or f"guard_{kind}") as cell:
        terminals, _ = draw_guard(drawing, cell, kind, drawing.snapped(box), width)
    return Placed(cell, terminals)


def guarded_device(drawing, kind, box, width, w, l, fingers=1, name=None):
    """A guard ring of the given kind around box, with one device in the middle whose body it ties."""
    check_kind(kind, RING_KINDS)
    check_width(drawing, width, "p" if kind == "nmos" else "n")
    check_fingers(fingers)
    device = "pmos" if kind == "pmos" else "nmos"
    check_mos(drawing.kit, device, w, l, fingers)
    with drawing.new_cell(name or f"guard_{kind}") as cell:
        row = Row(drawing, cell, device, w / fingers, l, fingers, [{"source": "s", "drain": "d", "gate": "g"}], 0.0)
        terminals, inner, above, below = ringed_row(drawing, cell, row, kind, width, box=box)
    return Placed(cell, terminals, row_pieces(terminals, inner, above + below, BULK[device]))
