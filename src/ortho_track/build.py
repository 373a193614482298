import tomllib
from pathlib import Path

import klayout.db as db

from .geometry import Drawing
from .kit import load_kit
from .primitives import (PrimitiveError, capacitor_array, cascoded_mirror, common_centroid_pair, guarded_device,
                         matched_rows, segmented_resistor, transmission_gate)


def read_table(path):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    cells = table.get("cell", [])
    if not cells:
        raise ValueError(f"{path} lists no cell")
    names = [entry["name"] for entry in cells]
    if len(set(names)) != len(names):
        raise ValueError(f"{path} names a cell twice")
    return cells


def draw_entry(drawing, entry):
    primitive = entry["primitive"]
    name = entry["name"]
    if primitive == "guard_ring":
        width, height = entry["box"]
        w, l = entry["device"]
        return guarded_device(drawing, entry["kind"], db.DBox(0, 0, width, height), entry["width"], w, l,
                              entry.get("fingers", 1), name=name)
    if primitive == "transmission_gate":
        return transmission_gate(drawing, entry["wn"], entry["wp"], entry.get("ln"), entry.get("lp"),
                                 entry.get("fingers", 1), entry.get("ring", 0.5), entry.get("well_ring", 1.0), name=name)
    if primitive == "common_centroid_pair":
        return common_centroid_pair(drawing, entry["kind"], entry["w"], entry["l"], entry.get("fingers", 2),
                                    entry.get("pattern", "ABBA"), entry.get("dummies", 1), entry.get("ring"),
                                    entry.get("sources", "shared"), name=name)
    if primitive == "cascoded_mirror":
        return cascoded_mirror(drawing, entry["kind"], entry["w"], entry["l"], entry["wc"], entry["lc"], entry["ratios"],
                               entry.get("fingers", 1), entry.get("pattern"), entry.get("dummies", 1), entry.get("ring"),
                               name=name)
    if primitive == "segmented_resistor":
        return segmented_resistor(drawing, entry["w"], entry["length"], entry["count"], entry.get("dummies", 1),
                                  entry.get("ring", 0.5), name=name)
    if primitive == "capacitor_array":
        return capacitor_array(drawing, entry["unit"], entry["assignment"], entry.get("capacitors", "AB"),
                               entry.get("dummy_ring", 1), name=name)
    if primitive == "matched_rows":
        return matched_rows(drawing, entry["kind"], table_rows(entry), entry.get("dummies", 1), entry.get("ring"),
                            entry.get("top_nets"), entry.get("bottom_nets"), name=name)
    raise ValueError(f"cell {name} names no known primitive ({primitive!r})")


def table_units(units, name):
    """Units written as 'source drain gate', one string a unit."""
    if not isinstance(units, list):
        raise PrimitiveError(f"cell {name}: units {units!r} is not a list")
    parsed = []
    for unit in units:
        words = unit.split() if isinstance(unit, str) else []
        if len(words) != 3:
            raise PrimitiveError(f"cell {name}: unit {unit!r} is not 'source drain gate'")
        parsed.append(dict(zip(("source", "drain", "gate"), words)))
    return parsed


def table_rows(entry):
    rows = entry.get("rows")
    if not isinstance(rows, list) or not rows:
        raise PrimitiveError(f"cell {entry.get('name')}: rows must be a list of tables")
    return [(row["w"], row["l"], row.get("fingers", 1), table_units(row.get("units"), entry.get("name")))
            for row in rows]


def build_table(table, out, only=(), kit_name="ihp-sg13g2"):
    kit = load_kit(kit_name)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for entry in read_table(table):
        if only and entry["name"] not in only:
            continue
        drawing = Drawing(kit)
        placed = draw_entry(drawing, entry)
        path = out / f"{entry['name']}.gds"
        placed.cell.write(str(path))
        written.append((entry["name"], path))
    return written
