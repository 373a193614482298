from ..devices import check_mos
from ..geometry import Placed
from .base import BULK, PrimitiveError, check_dummies, check_fingers, check_kind, guard_width
from .rows import Row, ringed_row, row_pieces


SOURCES = ("shared", "split")


def pair_nets(kind, sources="shared"):
    """Nets of A, B and the dummies; with split sources each device has its own source sa or sb."""
    if sources not in SOURCES:
        raise PrimitiveError(f"sources {sources!r} is not shared or split")
    bulk = BULK[kind]
    source_a, source_b = ("s", "s") if sources == "shared" else ("sa", "sb")
    nets = {"A": {"source": source_a, "drain": "da", "gate": "ga"},
            "B": {"source": source_b, "drain": "db", "gate": "gb"}}
    return nets, {"source": bulk, "drain": bulk, "gate": bulk}


def pair_tracks(kind, sources="shared"):
    """Track order above and below the row. Bulk tracks close each group, and with split sources sa and sb lie
    between da and db, so that each drain and each source has the same neighbours as its twin."""
    bulk = BULK[kind]
    middle = ["s"] if sources == "shared" else ["sa", "sb"]
    return [bulk, "da"] + middle + ["db", bulk], [bulk, "ga", "gb", bulk]


def common_centroid_pair(drawing, kind, w, l, fingers=2, pattern="ABBA", dummies=1, ring=None, sources="shared",
                         name=None):
    """Two matched devices A and B in one row after pattern, with dummies at both ends, inside their guard ring.
    Each device has fingers gate fingers of width w, shared equally among its segments of the pattern. The
    sources are one net s, or with sources 'split' two nets sa and sb."""
    check_kind(kind)
    nets, dummy = pair_nets(kind, sources)
    pattern = pattern.upper()
    if not pattern or set(pattern) - {"A", "B"}:
        raise PrimitiveError(f"pattern {pattern!r} is not made of A and B")
    if pattern.count("A") != pattern.count("B"):
        raise PrimitiveError(f"pattern {pattern!r} gives A and B different sizes")
    if not centroid_matched(pattern):
        raise PrimitiveError(f"pattern {pattern!r} does not share one centroid")
    check_dummies(dummies)
    ring = guard_width(drawing, kind, ring)
    check_fingers(fingers)
    segments_a = pattern.count("A")
    if fingers % segments_a:
        raise PrimitiveError(f"{fingers} fingers a device do not share out over the {segments_a} segments of {pattern}")
    per_segment = fingers // segments_a
    check_mos(drawing.kit, kind, w * per_segment, l, per_segment)
    top_nets, bottom_nets = pair_tracks(kind, sources)
    segments = [dummy] * dummies + [nets[letter] for letter in pattern] + [dummy] * dummies
    with drawing.new_cell(name or f"pair_{kind}") as cell:
        row = Row(drawing, cell, kind, w, l, per_segment, segments, 0.0)
        terminals, inner, above, below = ringed_row(drawing, cell, row, kind, ring, top_nets=top_nets,
                                                    bottom_nets=bottom_nets)
    return Placed(cell, terminals, row_pieces(terminals, inner, above + below, BULK[kind]))


def centroid_matched(pattern):
    positions = {letter: [i for i, c in enumerate(pattern) if c == letter] for letter in "AB"}
    centres = [sum(p) / len(p) for p in positions.values()]
    return abs(centres[0] - centres[1]) < 1e-9
