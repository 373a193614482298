from ..devices import check_mos
from ..geometry import Placed
from .base import BULK, NTAP_WIDTH, PrimitiveError, check_fingers, check_kind, check_width
from .rows import Row, ringed_row


def common_centroid_pair(drawing, kind, w, l, fingers=2, pattern="ABBA", dummies=1, ring=None, name=None):
    """Two matched devices A and B in one row after pattern, with dummies at both ends, inside their guard ring.
    Each device has fingers gate fingers of width w, shared equally among its segments of the pattern."""
    check_kind(kind)
    pattern = pattern.upper()
    if not pattern or set(pattern) - {"A", "B"}:
        raise PrimitiveError(f"pattern {pattern!r} is not made of A and B")
    if pattern.count("A") != pattern.count("B"):
        raise PrimitiveError(f"pattern {pattern!r} gives A and B different sizes")
    if not centroid_matched(pattern):
        raise PrimitiveError(f"pattern {pattern!r} does not share one centroid")
    if not isinstance(dummies, int) or dummies < 1:
        raise PrimitiveError("a row needs at least one dummy at each end")
    tap = "p" if kind == "nmos" else "n"
    if ring is None:
        ring = 0.5 if tap == "p" else NTAP_WIDTH
    check_width(drawing, ring, tap)
    check_fingers(fingers)
    segments_a = pattern.count("A")
    if fingers % segments_a:
        raise PrimitiveError(f"{fingers} fingers a device do not share out over the {segments_a} segments of {pattern}")
    per_segment = fingers // segments_a
    check_mos(drawing.kit, kind, w * per_segment, l, per_segment)
    bulk = BULK[kind]
    nets = {"A": {"source": "s", "drain": "da", "gate": "ga"},
            "B": {"source": "s", "drain": "db", "gate": "gb"}}
    dummy = {"source": bulk, "drain": bulk, "gate": bulk}
    segments = [dummy] * dummies + [nets[letter] for letter in pattern] + [dummy] * dummies
    with drawing.new_cell(name or f"pair_{kind}") as cell:
        row = Row(drawing, cell, kind, w, l, per_segment, segments, 0.0)
        # bulk tracks on both sides of each signal group give da and db, ga and gb the same neighbours
        terminals, *_ = ringed_row(drawing, cell, row, kind, ring,
                                top_nets=[bulk, "da", "s", "db", bulk], bottom_nets=[bulk, "ga", "gb", bulk])
    return Placed(cell, terminals)


def centroid_matched(pattern):
    positions = {letter: [i for i, c in enumerate(pattern) if c == letter] for letter in "AB"}
    centres = [sum(p) / len(p) for p in positions.values()]
    return abs(centres[0] - centres[1]) < 1e-9
