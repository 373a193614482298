import klayout.db as db

from ..devices import check_mos
from ..geometry import Placed, Terminal
from .base import NTAP_WIDTH, RING_GAP, TRACK, check_fingers, check_width
from .guards import draw_ring, ring_well, well_gap
from .rows import Row, implant_gates, nearest, row_extent, thick_oxide, track_box, track_levels


def transmission_gate(drawing, wn, wp, ln=None, lp=None, fingers=1, ring=0.5, well_ring=NTAP_WIDTH, name=None):
    """CMOS transmission gate: sg13_hv_nmos and sg13_hv_pmos in parallel between a and b."""
    kit = drawing.kit
    ln = kit.rule("nmosHV_minL") if ln is None else ln
    lp = kit.rule("pmosHV_minL") if lp is None else lp
    check_fingers(fingers)
    check_mos(kit, "nmos", wn, ln, fingers)
    check_mos(kit, "pmos", wp, lp, fingers)
    check_width(drawing, ring)
    check_width(drawing, well_ring, "n")
    with drawing.new_cell(name or "tgate") as cell:
        terminals, pieces = _draw_tgate(drawing, cell, wn, wp, ln, lp, fingers, ring, well_ring)
    return Placed(cell, terminals, pieces)


def _draw_tgate(drawing, cell, wn, wp, ln, lp, fingers, ring, well_ring):
    segment_n = [{"source": "a", "drain": "b", "gate": "en"}]
    segment_p = [{"source": "a", "drain": "b", "gate": "enb"}]
    nrow = Row(drawing, cell, "nmos", wn / fingers, ln, fingers, segment_n, 0.0)
    # second row starts clear of the first ring, the gap between the rings and the second ring
    ring_pitch = nrow.bbox.width() + 2 * RING_GAP + ring + well_ring + well_gap(drawing) + RING_GAP
    prow = Row(drawing, cell, "pmos", wp / fingers, lp, fingers, segment_p, nrow.bbox.left + ring_pitch)
    active_top = max(nrow.active_height, prow.active_height)
    lowest = min(nrow.lowest_poly(), prow.lowest_poly())
    above, below = track_levels(["a", "b"], ["gate"], active_top, lowest)
    extent = row_extent([nrow, prow], above, below)
    above, below = nearest(above), nearest(below)
    nrow.route_strips(above)
    prow.route_strips(above)
    nrow.route_gates({"en": below["gate"]})
    prow.route_gates({"enb": below["gate"]})
    inner_n = db.DBox(nrow.bbox.left, extent.bottom, nrow.bbox.right, extent.top).enlarged(RING_GAP, RING_GAP)
    inner_p = db.DBox(prow.bbox.left, extent.bottom, prow.bbox.right, extent.top).enlarged(RING_GAP, RING_GAP)
    outer_n, sides_n = draw_ring(drawing, cell, "p", inner_n, ring)
    outer_p, sides_p = draw_ring(drawing, cell, "n", inner_p, well_ring)
    ring_well(drawing, cell, inner_p, well_ring, filled=True)
    terminals, pieces = {}, {}
    for net in ("a", "b"):
        box = track_box(above[net], inner_n.left, inner_p.right)
        drawing.box(cell, "Metal2", box)
        terminals[net] = drawing.label(cell, net, "Metal2", db.DBox(box.left, box.bottom, box.left + TRACK, box.top))
        pieces[net] = [Terminal("Metal2", box)]
    gate_n = track_box(below["gate"], inner_n.left, inner_n.right)
    gate_p = track_box(below["gate"], inner_p.left, inner_p.right)
    drawing.box(cell, "Metal2", gate_n)
    drawing.box(cell, "Metal2", gate_p)
    terminals["en"] = drawing.label(cell, "en", "Metal2", db.DBox(gate_n.left, gate_n.bottom, gate_n.left + TRACK, gate_n.top))
    terminals["enb"] = drawing.label(cell, "enb", "Metal2", db.DBox(gate_p.right - TRACK, gate_p.bottom, gate_p.right, gate_p.top))
    terminals["vss"] = drawing.label(cell, "vss", "Metal1", sides_n[0])
    terminals["vdd"] = drawing.label(cell, "vdd", "Metal1", sides_p[0])
    # the level above may land on a track anywhere along it
    pieces["en"] = [Terminal("Metal2", gate_n)]
    pieces["enb"] = [Terminal("Metal2", gate_p)]
    pieces["vss"] = [terminals["vss"]]
    pieces["vdd"] = [terminals["vdd"]]
    thick_oxide(drawing, cell, [nrow, prow])
    implant_gates(drawing, cell, prow)
    return terminals, pieces
