import string

import klayout.db as db

from ..devices import check_mos
from ..geometry import Placed
from .base import (BULK, SEGMENT_GAP, TRACK, PrimitiveError, check_dummies, check_fingers, check_kind, check_positive,
                   guard_width)
from .rows import Row, ringed_row

# the input is unit A; the outputs are B, C and so on
LETTERS = string.ascii_uppercase


def check_ratios(ratios):
    """The whole-number ratios of the outputs, one for each, against the one unit of the input."""
    if isinstance(ratios, (int, float)):
        ratios = [ratios]
    if not ratios:
        raise PrimitiveError("a mirror needs at least one output")
    if len(ratios) >= len(LETTERS):
        raise PrimitiveError(f"{len(ratios)} outputs are more than a pattern can name")
    whole = []
    for ratio in ratios:
        if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or ratio != int(ratio) or ratio < 1:
            raise PrimitiveError(f"ratio {ratio!r} is not a whole number of at least 1")
        whole.append(int(ratio))
    return whole


def mirror_pattern(ratios, pattern=None):
    """The order of the mirror units in their row: A for the input, then one letter for each output.
    Without a pattern the units are placed about one centre where at most one device has an odd count,
    and interleaved otherwise."""
    ratios = check_ratios(ratios)
    counts = {"A": 1}
    counts.update({LETTERS[index + 1]: ratio for index, ratio in enumerate(ratios)})
    if pattern is not None:
        if not isinstance(pattern, str) or not pattern:
            raise PrimitiveError(f"pattern {pattern!r} is not a string of unit letters")
        pattern = pattern.upper()
        unknown = sorted(set(pattern) - set(counts))
        if unknown:
            raise PrimitiveError(f"pattern {pattern!r} has the unknown letter {unknown[0]}; "
                                 f"the units are {''.join(counts)}")
        for letter, count in counts.items():
            if pattern.count(letter) != count:
                raise PrimitiveError(f"pattern {pattern!r} has {pattern.count(letter)} units of {letter}, "
                                     f"which needs {count}")
        return pattern
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) <= 1:
        half = _spread({letter: count // 2 for letter, count in counts.items()})
        return half + "".join(odd) + half[::-1]
    return _spread(counts)


def _spread(counts):
    # round robin, largest count first, so that each device is spread along the row
    left = dict(counts)
    order = sorted(left, key=lambda letter: (-left[letter], letter))
    text = ""
    while any(left.values()):
        for letter in order:
            if left[letter]:
                text += letter
                left[letter] -= 1
    return text


def mirror_nets(ratios):
    """Nets of the input (A) and of each output letter: the mirror drain, the cascode drain."""
    ratios = check_ratios(ratios)
    nets = {"A": ("xa", "in")}
    for index in range(len(ratios)):
        letter = LETTERS[index + 1]
        nets[letter] = (f"x{letter.lower()}", f"out{index + 1}")
    return nets


def cascoded_mirror(drawing, kind, w, l, wc, lc, ratios=(1,), fingers=1, pattern=None, dummies=1, ring=None,
                    name=None):
    """Cascoded current mirror: a row of mirror units (w, l) and beside it a row of cascode units (wc, lc)
    in the same order, inside one guard ring. Each output has ratio units of the mirror and of the cascode
    against the one unit of the input, whose mirror gate is tied to its cascode drain."""
    check_kind(kind)
    order = mirror_pattern(ratios, pattern)
    ratios = check_ratios(ratios)
    check_dummies(dummies)
    ring = guard_width(drawing, kind, ring)
    check_fingers(fingers)
    for value, what in ((w, "W"), (l, "L"), (wc, "cascode W"), (lc, "cascode L")):
        check_positive(drawing.kit, value, what)
    check_mos(drawing.kit, kind, w, l, fingers)
    check_mos(drawing.kit, kind, wc, lc, fingers)
    bulk = BULK[kind]
    nets = mirror_nets(ratios)
    dummy = {"source": bulk, "drain": bulk, "gate": bulk}
    mirror = [dummy] * dummies + [{"source": bulk, "drain": nets[letter][0], "gate": "in"} for letter in order]
    mirror += [dummy] * dummies
    cascode = [dummy] * dummies + [{"source": nets[letter][0], "drain": nets[letter][1], "gate": "vcasc"}
                                   for letter in order]
    cascode += [dummy] * dummies
    inner_nets = [nets[letter][0] for letter in order]
    outputs = [nets[LETTERS[index + 1]][1] for index in range(len(ratios))]
    with drawing.new_cell(name or f"mirror_{kind}") as cell:
        rows = [Row(drawing, cell, kind, w / fingers, l, fingers, mirror, 0.0)]
        rows.append(Row(drawing, cell, kind, wc / fingers, lc, fingers, cascode, rows[0].bbox.right + SEGMENT_GAP))
        top = [bulk] + list(dict.fromkeys(inner_nets)) + ["in"] + outputs + [bulk]
        terminals, inner, above, below = ringed_row(drawing, cell, rows, kind, ring, top_nets=top,
                                                    bottom_nets=[bulk, "in", "vcasc", bulk], inner_nets=inner_nets)
        _tie_input(drawing, cell, inner, dict(above)["in"], dict(below)["in"])
    return Placed(cell, terminals)


def _tie_input(drawing, cell, inner, y_top, y_bottom):
    # the input's cascode drain track and its gate track meet on Metal3 between the rows and the ring
    x = inner.left + TRACK / 2 + 0.05
    for y in (y_top, y_bottom):
        drawing.via_stack(cell, "Metal2", "Metal3", db.DBox(x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2),
                          along="x")
    drawing.box(cell, "Metal3", db.DBox(x - TRACK / 2, y_bottom - TRACK / 2, x + TRACK / 2, y_top + TRACK / 2))
