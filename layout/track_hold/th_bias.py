import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from ortho_track.blocks import new_block, stack, write_block  # noqa: E402
from ortho_track.geometry import Placed, Terminal  # noqa: E402
from ortho_track.primitives.base import TRACK  # noqa: E402


def ring_box(drawing, cell):
    dbu = drawing.layout.dbu
    return db.Region(cell.begin_shapes_rec(drawing.index("Activ"))).bbox().to_dtype(dbu)


def facing_ends(drawing, left, right, shift, edge):
    """Pairs of Metal2 shapes, one of each cell, that end at x = edge from either side: the bulk tracks, the only
    ones that run on over a ring."""
    dbu = drawing.layout.dbu
    index = drawing.index("Metal2")
    ours = [box.to_dtype(dbu) for box in (shape.bbox() for shape in left.shapes(index).each())]
    theirs = [shape.dbbox().transformed(shift) for shape in right.shapes(index).each()]
    return [(a, b) for a in ours if abs(a.right - edge) < 1e-6 for b in theirs if abs(b.left - edge) < 1e-6]


def highest(pieces):
    return max(pieces, key=lambda piece: piece.box.center().y)


def beside(drawing, name, left, right, nets, bridged):
    """Two children of one kind in one cell, their rings abutting, so that they share one ring side.

    nets maps the terminals of right to nets of left. right is raised or lowered until the highest track of
    each terminal in bridged lies on one line with the highest track of its net in left; each such pair is
    joined by Metal2 over the two ring sides, and the joined track is one piece. right's bulk is left's
    through the shared side."""
    left_pieces = left.reachable()
    right_pieces = right.reachable()
    lines = {terminal: (highest(left_pieces[nets[terminal]]), highest(right_pieces[terminal])) for terminal in bridged}
    shifts = {drawing.snap(ours.box.center().y - theirs.box.center().y) for ours, theirs in lines.values()}
    if len(shifts) != 1:
        raise ValueError(f"the tracks of {', '.join(bridged)} in {right.cell.name} do not line up with "
                         f"those of {left.cell.name}")
    with drawing.new_cell(name) as cell:
        cell.insert(db.DCellInstArray(left.cell.cell_index(), db.DTrans()))
        # the rings meet on their diffusion, whose implant reaches past the cell's edge
        edge = ring_box(drawing, left.cell).right
        shift = db.DTrans(db.DVector(drawing.snap(edge - ring_box(drawing, right.cell).left), shifts.pop()))
        cell.insert(db.DCellInstArray(right.cell.cell_index(), shift))

        # bulk tracks that end on the shared side too close to each other
        for ours, theirs in facing_ends(drawing, left.cell, right.cell, shift, edge):
            gap = abs(ours.center().y - theirs.center().y)
            if 0 < gap < TRACK + drawing.rule("Mn_b"):
                drawing.box(cell, "Metal2", db.DBox(edge - TRACK, min(ours.bottom, theirs.bottom), edge + TRACK,
                                                    max(ours.top, theirs.top)))

        # joined tracks over the shared side
        pieces = {net: [piece for piece in boxes if all(piece is not ours for ours, _ in lines.values())]
                  for net, boxes in left_pieces.items()}
        for terminal, (ours, theirs) in lines.items():
            far = theirs.box.transformed(shift)
            drawing.box(cell, "Metal2", db.DBox(ours.box.right, ours.box.bottom, far.left, ours.box.top))
            pieces[nets[terminal]].append(Terminal("Metal2", db.DBox(ours.box.left, ours.box.bottom, far.right,
                                                                     ours.box.top)))

        # the other tracks of right
        for terminal, boxes in right_pieces.items():
            if terminal not in nets:
                continue
            for piece in boxes:
                if terminal in lines and piece is lines[terminal][1]:
                    continue
                pieces.setdefault(nets[terminal], []).append(Terminal(piece.layer, piece.box.transformed(shift)))
    return Placed(cell, {}, pieces)


def draw(drawing=None):
    drawing, children, block = new_block("th_bias", drawing=drawing)
    nc1 = children["th_bias_nc1"]
    cascode = beside(drawing, "th_bias_ncas", children["th_bias_cascode"], nc1, {"s": "nc1", "d": "ncas", "g": "ncas"},
                     ("s", "d"))

    # the pair on the right, where its ncas track meets those of Mnc1
    pmos = beside(drawing, "th_bias_pmos", children["th_bias_pcas"], children["th_bias_pair"],
                  {"pb": "pb", "ncas": "ncas"}, ("pb",))

    stack(block, [(children["th_bias_mirror"], {"ibias": "ibias", "pb": "pb", "pcas": "pcas"}),
                  (cascode, {"nc1": "nc1", "ibias": "ibias", "ncas": "ncas", "en_b": "en_b"}),
                  (pmos, {"pb": "pb", "ncas": "ncas", "pcas": "pcas", "en": "en"})])
    block.route()
    return block


if __name__ == "__main__":
    print(f"wrote {write_block(draw())}")
