import string

import klayout.db as db

from ..devices import fmt
from ..geometry import Placed
from .base import TRACK, PrimitiveError, check_positive

DUMMY = "vss"
# Metal5 space between the bottom plates of neighbouring units
PLATE_GAP = 1.0
# first channel track below the plate above it, and the Metal3 column of the first net left of the array
TRACK_OFFSET = 1.0
COLUMN_OFFSET = 1.0
# channel tracks are spaced wider than the other tracks of the library, because they run the whole array
CHANNEL_PITCH = 1.0


def check_assignment(assignment, capacitors):
    """The rows of the assignment, top row first, one letter a unit."""
    if not isinstance(capacitors, str) or not capacitors:
        raise PrimitiveError(f"capacitors {capacitors!r} is not a string of capacitor letters")
    if len(set(capacitors)) != len(capacitors) or set(capacitors) - set(string.ascii_uppercase):
        raise PrimitiveError(f"capacitors {capacitors!r} must name each capacitor once by a capital letter")
    if isinstance(assignment, str):
        assignment = assignment.split("/")
    if not isinstance(assignment, (list, tuple)) or not assignment or not all(isinstance(row, str) for row in assignment):
        raise PrimitiveError(f"assignment {assignment!r} is not a list of rows of letters")
    rows = list(assignment)
    if not rows[0] or any(len(row) != len(rows[0]) for row in rows):
        raise PrimitiveError(f"assignment {'/'.join(rows)!r} has rows of different lengths")
    used = set("".join(rows))
    unknown = sorted(used - set(capacitors))
    if unknown:
        raise PrimitiveError(f"assignment {'/'.join(rows)!r} has the unknown letter {unknown[0]}; "
                             f"the capacitors are {capacitors}")
    missing = sorted(set(capacitors) - used)
    if missing:
        raise PrimitiveError(f"assignment {'/'.join(rows)!r} has no unit of capacitor {missing[0]}")
    return rows


def check_unit(kit, unit):
    check_positive(kit, unit, "unit")
    least = least_unit(kit)
    if unit < least - 1e-9:
        raise PrimitiveError(f"unit {unit} um is below {least:.2f} um, which holds the taps of both plates")
    largest = kit.rule("Mim_g") ** 0.5
    if unit > largest + 1e-9:
        raise PrimitiveError(f"unit {unit} um is above {largest:.0f} um, the largest MIM area of the kit")


def least_unit(kit):
    # the top-plate tap, the bottom-plate tap and a Metal5 space between their landings
    return max(kit.rule("Mim_a"), kit.rule("TM1_a") + 2 * TRACK + kit.rule("Mn_b") + 2 * kit.rule("TV1_c") + 1.0)


def unit_capacitance(kit, unit):
    """Capacitance of one unit in F, from the kit's area and fringe coefficients."""
    return kit.value("cmim_caspec") * (unit * 1e-6) ** 2 + kit.value("cmim_cpspec") * 4 * unit * 1e-6


def drawn_capacitance(kit, unit, assignment, capacitors="AB"):
    """Capacitance of each capacitor in F."""
    rows = check_assignment(assignment, capacitors)
    text = "".join(rows)
    return {letter: text.count(letter) * unit_capacitance(kit, unit) for letter in capacitors}


def array_nets(capacitors):
    nets = []
    for letter in capacitors:
        nets += [f"{letter.lower()}_top", f"{letter.lower()}_bottom"]
    return nets + [DUMMY]


def channel_tracks(capacitors):
    # a vss track on both sides of every plate track, so that each plate sees the same neighbours
    order = [DUMMY]
    for net in array_nets(capacitors)[:-1]:
        order += [net, DUMMY]
    return order


def reach(levels, level, right):
    levels[level] = max(levels.get(level, right), right)


def capacitor_array(drawing, unit, assignment, capacitors="AB", dummy_ring=1, name=None):
    """Array of square cap_cmim units of side unit, assigned to capacitors row by row, inside dummy_ring rings
    of dummy units whose plates are tied to vss. Each unit row has a channel below it, where every net with a
    unit in the row has a Metal4 track up to its last tap; the top plate reaches its track by TopMetal1 and the
    bottom plate by Metal5. Metal3 columns left of the array join the tracks of each net."""
    kit = drawing.kit
    check_unit(kit, unit)
    rows = check_assignment(assignment, capacitors)
    if isinstance(dummy_ring, bool) or not isinstance(dummy_ring, int) or dummy_ring < 1:
        raise PrimitiveError(f"dummy ring {dummy_ring!r} is not a whole number of at least 1")
    width = len(rows[0]) + 2 * dummy_ring
    grid = [[None] * width for _ in range(dummy_ring)]
    grid += [[None] * dummy_ring + list(row) + [None] * dummy_ring for row in rows]
    grid += [[None] * width for _ in range(dummy_ring)]

    enclosure = kit.rule("Mim_c")
    pad = kit.rule("TM1_a")
    via_top, via_top_enclosure = kit.rule("TV1_a"), kit.rule("TV1_c")
    via, via_enclosure = kit.rule("Vn_a"), kit.rule("Vn_c1")
    nets = array_nets(capacitors)
    order = channel_tracks(capacitors)
    pitch = CHANNEL_PITCH
    channel = TRACK_OFFSET + (len(order) - 1) * pitch + pad / 2 + kit.rule("TM1_b") + 0.1
    pitch_x = drawing.snap(unit + 2 * enclosure + PLATE_GAP)
    pitch_y = drawing.snap(unit + 2 * enclosure + channel)

    with drawing.new_cell(name or "capacitor_array") as cell:
        device = drawing.pcell("cmim", {"w": fmt(unit), "l": fmt(unit)})
        # a net's track runs only in the channels of rows that hold one of its units, as far as its last tap,
        # because every micron of it beside the vss shields loads the plate
        tracks = {net: {} for net in nets}
        for row_index, row in enumerate(grid):
            y = -row_index * pitch_y
            plate_bottom = y - enclosure
            levels, shields, plate_reach = {}, [], 0.0
            for index, net in enumerate(order):
                level = drawing.snap(plate_bottom - TRACK_OFFSET - index * pitch)
                if net in levels:
                    shields.append(level)
                levels.setdefault(net, level)
            for column, letter in enumerate(row):
                x = column * pitch_x
                cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, y))))
                top = f"{letter.lower()}_top" if letter else DUMMY
                bottom = f"{letter.lower()}_bottom" if letter else DUMMY

                # top plate: TopMetal1 down to a TopVia1, a Metal5 landing and a Via4 on its track
                level = levels[top]
                left = x + 0.3
                drawing.box(cell, "TopMetal1", db.DBox(left, level - pad / 2, left + pad, y + pad))
                centre = left + pad / 2
                half = via_top / 2 + via_top_enclosure
                drawing.box(cell, "Metal5", db.DBox(centre - half, level - half, centre + half, level + half))
                drawing.box(cell, "TopVia1", db.DBox(centre - via_top / 2, level - via_top / 2,
                                                     centre + via_top / 2, level + via_top / 2))
                drawing.box(cell, "Via4", db.DBox(centre - via / 2, level - via / 2, centre + via / 2, level + via / 2))
                reach(tracks[top], level, centre + TRACK)
                if letter:
                    plate_reach = max(plate_reach, centre + TRACK)

                # bottom plate: a Metal5 tab down to a Via4 on its track
                level = levels[bottom]
                right = x + unit - 0.3
                tab = db.DBox(right - 2 * TRACK, level - via / 2 - via_enclosure, right, plate_bottom + 0.1)
                drawing.box(cell, "Metal5", tab)
                centre = tab.center().x
                drawing.box(cell, "Via4", db.DBox(centre - via / 2, level - via / 2, centre + via / 2, level + via / 2))
                reach(tracks[bottom], level, centre + TRACK)
                if letter:
                    plate_reach = max(plate_reach, centre + TRACK)

            # the vss tracks between the plate tracks run as far as the longest of them
            if plate_reach:
                for level in shields:
                    reach(tracks[DUMMY], level, plate_reach)

        # tracks along the channels, joined by one Metal3 column for each net
        array_left = -enclosure
        terminals = {}
        for index, net in enumerate(nets):
            x = drawing.snap(array_left - COLUMN_OFFSET - index * pitch)
            levels = tracks[net]
            for level, right in levels.items():
                drawing.box(cell, "Metal4", db.DBox(x - TRACK / 2, level - TRACK / 2, drawing.snap(right),
                                                    level + TRACK / 2))
                drawing.box(cell, "Via3", db.DBox(x - via / 2, level - via / 2, x + via / 2, level + via / 2))
            column = db.DBox(x - TRACK / 2, min(levels) - TRACK / 2, x + TRACK / 2, max(levels) + TRACK / 2)
            drawing.box(cell, "Metal3", column)
            terminals[net] = drawing.label(cell, net, "Metal3", db.DBox(column.left, column.top - TRACK,
                                                                         column.right, column.top))
    return Placed(cell, terminals)
