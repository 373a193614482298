import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .build import read_table
from .geometry import read_gds
from .kit import KitError, load_kit
from .primitives.mirrors import check_ratios

# layers read from the kit's layer table
LAYERS = {
    "Activ": ("Activ", "drawing"),
    "pSD": ("pSD", "drawing"),
    "NWell": ("NWell", "drawing"),
    "GatPoly": ("GatPoly", "drawing"),
    "Cont": ("Cont", "drawing"),
    "PolyRes": ("PolyRes", "drawing"),
    "MIM": ("MIM", "drawing"),
}
TAP_NAMES = {"p": "p+", "n": "n+"}
# a block has no rows of its own; its children are checked by their own entries
BLOCK_RINGS = {"nmos": ["p"], "pmos": ["n"], "rppd": ["p"]}


class CheckError(ValueError):
    pass


@dataclass
class RowPlan:
    """One row of segments as the table draws it: total count, dummies at each end, fingers a segment and
    gate length (None for passives)."""
    count: int
    dummies: int
    fingers: int = 1
    length: float | None = None


@dataclass
class Plan:
    # device kind -> rings that must close around every device of that kind, innermost first
    rings: dict
    # device kind -> rows in x order (MOS and rppd) or in y order (cmim)
    rows: dict


def plan(entry):
    """What a table entry draws: the rings around each kind of device and the rows with their end dummies."""
    primitive = entry.get("primitive")
    try:
        if primitive == "guard_ring":
            kind = entry["kind"]
            device = "pmos" if kind == "pmos" else "nmos"
            rings = {"nmos": ["p"], "pmos": ["n"], "substrate": ["p", "n"]}[kind]
            fingers = entry.get("fingers", 1)
            return Plan({device: rings}, {device: [RowPlan(1, 0, fingers, entry["device"][1])]})
        if primitive == "transmission_gate":
            fingers = entry.get("fingers", 1)
            return Plan({"nmos": ["p"], "pmos": ["n"]},
                        {"nmos": [RowPlan(1, 0, fingers, entry.get("ln"))], "pmos": [RowPlan(1, 0, fingers, entry.get("lp"))]})
        if primitive == "common_centroid_pair":
            kind = entry["kind"]
            pattern = entry.get("pattern", "ABBA")
            dummies = entry.get("dummies", 1)
            per_segment = entry.get("fingers", 2) // max(1, pattern.upper().count("A"))
            row = RowPlan(len(pattern) + 2 * dummies, dummies, per_segment, entry["l"])
            return Plan({kind: ["p" if kind == "nmos" else "n"]}, {kind: [row]})
        if primitive == "cascoded_mirror":
            kind = entry["kind"]
            units = len(entry["pattern"]) if entry.get("pattern") else 1 + sum(check_ratios(entry["ratios"]))
            dummies = entry.get("dummies", 1)
            fingers = entry.get("fingers", 1)
            rows = [RowPlan(units + 2 * dummies, dummies, fingers, entry["l"]),
                    RowPlan(units + 2 * dummies, dummies, fingers, entry["lc"])]
            return Plan({kind: ["p" if kind == "nmos" else "n"]}, {kind: rows})
        if primitive == "segmented_resistor":
            dummies = entry.get("dummies", 1)
            return Plan({"rppd": ["p"]}, {"rppd": [RowPlan(entry["count"] + 2 * dummies, dummies)]})
        if primitive == "capacitor_array":
            assignment = entry["assignment"]
            if isinstance(assignment, str):
                assignment = assignment.split("/")
            ring = entry.get("dummy_ring", 1)
            columns = len(assignment[0]) + 2 * ring
            rows = [RowPlan(columns, columns if index < ring or index >= ring + len(assignment) else ring)
                    for index in range(len(assignment) + 2 * ring)]
            return Plan({}, {"cmim": rows})
        if primitive == "matched_rows":
            return matched_plan(entry)
        if primitive == "block":
            kinds = entry.get("kinds", ["nmos", "pmos"])
            unknown = sorted(set(kinds) - set(BLOCK_RINGS))
            if not kinds or unknown:
                raise CheckError(f"block {entry.get('name')!r} lists device kinds {kinds!r}; "
                                 f"they must be some of {', '.join(BLOCK_RINGS)}")
            return Plan({kind: BLOCK_RINGS[kind] for kind in kinds}, {})
    except (KeyError, TypeError, IndexError, ValueError) as error:
        raise CheckError(f"table entry {entry.get('name')!r} cannot be read: {error}") from error
    raise CheckError(f"table entry {entry.get('name')!r} names no primitive that the check knows ({primitive!r})")


def matched_plan(entry):
    """Rows of one gate length lie side by side in one band, so they are checked as one row."""
    kind = entry["kind"]
    dummies = entry.get("dummies", 1)
    groups = []
    for row in entry["rows"]:
        count = len(row["units"]) + 2 * dummies
        fingers = row.get("fingers", 1)
        if groups and groups[-1].length == row["l"]:
            if groups[-1].fingers != fingers:
                raise CheckError(f"table entry {entry.get('name')!r} has rows of one length with different "
                                 f"finger counts, which the check cannot tell apart")
            groups[-1].count += count
            continue
        groups.append(RowPlan(count, dummies, fingers, row["l"]))
    return Plan({kind: ["p" if kind == "nmos" else "n"]}, {kind: groups})


class Shapes:
    """Merged, flattened regions of one cell on the layers that the check reads."""

    def __init__(self, kit, layout, cell):
        self.dbu = layout.dbu
        self.regions = {}
        for key, (name, purpose) in LAYERS.items():
            number, datatype = kit.layer(name, purpose)
            index = layout.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            region.merge()
            self.regions[key] = region

    def __getitem__(self, key):
        return self.regions[key]

    def taps(self, tap):
        activ, implant, well = self["Activ"], self["pSD"], self["NWell"]
        if tap == "p":
            return (activ & implant) - well
        return (activ - implant) & well

    def diffusion(self, kind):
        # source and drain diffusion of the MOS kind
        if kind == "nmos":
            return self["Activ"] - self["pSD"] - self["NWell"]
        return self["Activ"] & self["pSD"] & self["NWell"]

    def devices(self, kind):
        """The device bodies: gates for MOS, marked bodies for rppd, plates for cmim."""
        if kind in ("nmos", "pmos"):
            return self.diffusion(kind) & (self["GatPoly"] - self["PolyRes"])
        if kind == "rppd":
            return self["PolyRes"].dup()
        return self["MIM"].dup()

    def segments(self, kind):
        """One region a segment: the diffusion of a MOS PCell, the body of a resistor or the plate of a unit."""
        if kind in ("nmos", "pmos"):
            return self.diffusion(kind).interacting(self.devices(kind))
        return self.devices(kind)


def ring_holes(taps, contacts):
    """The inside of every closed, contacted ring of a tap region."""
    holes = db.Region()
    for polygon in taps.each():
        if polygon.holes() == 0:
            continue
        if db.Region(polygon).interacting(contacts).is_empty():
            continue
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    holes.merge()
    return holes


def where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.2f}, {centre.y * dbu:.2f})"


def check_rings(shapes, drawn):
    problems = []
    summary = []
    for kind, taps in drawn.rings.items():
        devices = shapes.devices(kind)
        if devices.is_empty():
            problems.append(f"no {kind} device to enclose")
            continue
        for tap in taps:
            outside = devices.not_inside(ring_holes(shapes.taps(tap), shapes["Cont"]))
            if not outside.is_empty():
                first = next(iter(outside.each())).bbox()
                problems.append(f"{outside.count()} of {devices.count()} {kind} devices lie in no closed {TAP_NAMES[tap]} ring, "
                                f"the first at {where(first, shapes.dbu)}")
        summary.append(f"{kind} in {' and '.join(TAP_NAMES[tap] for tap in taps)} ring{'s' if len(taps) > 1 else ''}")
    return problems, summary


def check_rows(shapes, drawn):
    problems = []
    summary = []
    for kind, rows in drawn.rows.items():
        segments = [polygon.bbox() for polygon in shapes.segments(kind).each()]
        devices = shapes.devices(kind)
        if kind == "cmim":
            # rows of units run along x, stacked from the top
            found = _bands(segments)[::-1]
        else:
            found = []
            for band in _bands(segments):
                found += _split_by_length(band, devices, rows)
        if len(found) != len(rows):
            problems.append(f"{len(found)} rows of {kind} where the table draws {len(rows)}")
            continue
        bounds = db.Box()
        for tap in drawn.rings.get(kind, [])[:1]:
            bounds = ring_holes(shapes.taps(tap), shapes["Cont"]).bbox()
        if bounds.empty():
            for box in segments:
                bounds += box
        for index, (row, want) in enumerate(zip(found, rows)):
            name = f"{kind} row {index + 1}"
            if len(row) < want.count:
                end = _short_end(row, found, index, bounds)
                text = f"{name} holds {len(row)} of {want.count} segments"
                if want.dummies:
                    text += f" with {want.dummies} dumm{'ies' if want.dummies > 1 else 'y'} at each end"
                    if end:
                        text += f"; the gap is at the {end} end, where a dummy is missing" if end != "inside" else \
                            "; the gap is inside the row"
                problems.append(text)
            elif len(row) > want.count:
                problems.append(f"{name} holds {len(row)} segments where the table draws {want.count}")
            if kind in ("nmos", "pmos"):
                counts = [devices.interacting(db.Region(box)).count() for box in row]
                wrong = [count for count in counts if count != want.fingers]
                if wrong:
                    problems.append(f"{name} has a segment of {wrong[0]} fingers where the table draws {want.fingers}")
        total = sum(want.count for want in rows)
        dummies = sorted({want.dummies for want in rows if want.dummies})
        if dummies and kind == "cmim":
            summary.append(f"{len(rows)} rows of {total} cmim units with a dummy ring")
        elif dummies:
            text = "/".join(str(value) for value in dummies)
            size = f"{len(rows)} {kind} rows of {total} segments in all" if len(rows) > 1 else f"1 {kind} row of {total} segments"
            summary.append(f"{size}, {text} dumm{'ies' if dummies != [1] else 'y'} at each end")
        else:
            summary.append(f"{total} {kind} segment{'s' if total > 1 else ''}")
    return problems, summary


def _bands(boxes):
    # boxes that overlap in y form a band, sorted along x
    bands = []
    for box in sorted(boxes, key=lambda box: (box.bottom, box.left)):
        if bands and box.bottom < bands[-1][0]:
            bands[-1][0] = max(bands[-1][0], box.top)
            bands[-1][1].append(box)
        else:
            bands.append([box.top, [box]])
    return [sorted(band, key=lambda box: box.left) for _, band in bands]


def _split_by_length(band, devices, rows):
    # a mirror's two rows lie side by side in one band; they are told apart by their gate lengths
    wanted = [want.length for want in rows]
    if len(rows) < 2 or None in wanted or len(set(wanted)) < len(wanted):
        return [band]
    groups = []
    for box in band:
        length = _gate_length(box, devices)
        if groups and groups[-1][0] == length:
            groups[-1][1].append(box)
        else:
            groups.append([length, [box]])
    return [boxes for _, boxes in groups]


def _gate_length(box, devices):
    widths = {gate.bbox().width() for gate in devices.interacting(db.Region(box)).each()}
    return min(widths) if widths else 0


def _short_end(row, found, index, bounds):
    """Which end of a short row holds the gap: 'left', 'right', 'inside' or None when it cannot be told."""
    least = min(box.width() for box in row)
    gaps = [b.left - a.right for a, b in zip(row, row[1:])]
    if gaps and max(gaps) > min(gaps) + least / 2:
        return "inside"
    left = found[index - 1][-1].right if index > 0 else bounds.left
    right = found[index + 1][0].left if index + 1 < len(found) else bounds.right
    clear_left, clear_right = row[0].left - left, right - row[-1].right
    if abs(clear_left - clear_right) < least / 2:
        return None
    return "left" if clear_left > clear_right else "right"


def check_cell(kit, layout, cell, entry):
    """Problems found in one built cell against its table entry, and a summary of what was checked."""
    drawn = plan(entry)
    shapes = Shapes(kit, layout, cell)
    problems, summary = check_rings(shapes, drawn)
    row_problems, row_summary = check_rows(shapes, drawn)
    return problems + row_problems, summary + row_summary


def read_layout(path):
    layout = read_gds(path, CheckError)
    if layout.cells() == 0:
        raise CheckError(f"{path} holds no cell")
    return layout


def check_file(path, entries, kit):
    """(cell, passed, message) for every cell of the table in one GDS."""
    layout = read_layout(path)
    results = []
    for cell in layout.each_cell():
        entry = entries.get(cell.name)
        if entry is None:
            continue
        try:
            problems, summary = check_cell(kit, layout, cell, entry)
        except (CheckError, KitError) as error:
            results.append((cell.name, False, str(error)))
            continue
        if problems:
            results.append((cell.name, False, "; ".join(problems)))
        else:
            results.append((cell.name, True, ", ".join(summary)))
    if not results:
        raise CheckError(f"{path} holds no cell of the table")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks the guard rings and end dummies of built cells against their table.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--table", action="append", help="a table of cells; may be given more than once "
                        "(default layout/primitives.toml)")
    args = parser.parse_args(argv)
    tables = args.table or ["layout/primitives.toml"]
    entries = {}
    for table in tables:
        try:
            read = {entry["name"]: entry for entry in read_table(table)}
        except (OSError, ValueError, KeyError) as error:
            print(f"FAIL  {table}: {error}")
            return 1
        twice = sorted(set(read) & set(entries))
        if twice:
            print(f"FAIL  {table}: cell {twice[0]} is named in another table too")
            return 1
        entries.update(read)
    try:
        kit = load_kit()
    except (OSError, ValueError, KeyError) as error:
        print(f"FAIL  kit: {error}")
        return 1
    failed = checked = 0
    for path in args.gds:
        try:
            results = check_file(path, entries, kit)
        except CheckError as error:
            print(f"FAIL  {Path(path).name}: {error}")
            failed += 1
            continue
        for cell, passed, message in results:
            print(f"{'PASS' if passed else 'FAIL'}  {cell}: {message}")
            checked += 1
            failed += not passed
    print(f"geometry check: {checked - failed if failed <= checked else 0} of {checked} cells pass, {failed} failures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
