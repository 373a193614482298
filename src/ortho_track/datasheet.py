import argparse
import re
import sys
import tomllib
from pathlib import Path

import yaml

from .corners import CornerError, read_corners

LIMITS = {"min": "minimum", "max": "maximum"}
STATISTICS = {"3sigma": "three_sigma.py"}


class DatasheetError(ValueError):
    pass


def read_sheet(path):
    try:
        sheet = yaml.safe_load(Path(path).read_text())
    except (OSError, yaml.YAMLError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not isinstance(sheet, dict) or not isinstance(sheet.get("parameters"), dict):
        raise DatasheetError(f"{path} holds no CACE parameters")
    return sheet


def read_rows(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    rows = table.get("spec")
    if not rows:
        raise DatasheetError(f"{path} has no [[spec]] row")
    return rows


def symbol_pins(path):
    """Pin names of an xschem symbol, in its order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(str(error)) from error
    pins = re.findall(r"(?m)^B 5 .*\{name=(\S+?)\s+dir=", text)
    if not pins:
        raise DatasheetError(f"{path} has no pins")
    return pins


def limit_value(entry):
    if not isinstance(entry, dict) or "value" not in entry:
        raise DatasheetError(f"a limit without a value: {entry!r}")
    return entry["value"]


def compare_row(row, parameter):
    """How one datasheet parameter differs from its locked row, as sentences."""
    name = row["name"]
    spec = parameter.get("spec") or {}
    if len(spec) != 1:
        return [f"{name}: {len(spec)} results in its spec, one expected"]
    result, entry = next(iter(spec.items()))
    found = []
    if entry.get("unit") != row.get("unit"):
        found.append(f"{name}: unit {entry.get('unit')!r}, the lock has {row.get('unit')!r}")

    for key, side in LIMITS.items():
        present = side in entry and limit_value(entry[side]) != "any"
        if key in row:
            if not present:
                found.append(f"{name}: no {side}, the lock has {row[key]}")
                continue
            value = limit_value(entry[side])
            if isinstance(value, bool) or not isinstance(value, (int, float)) or float(value) != float(row[key]):
                found.append(f"{name}: {side} {value!r}, the lock has {row[key]}")
            judged = entry[side].get("fail", True)
            if judged == bool(row.get("stretch")):
                found.append(f"{name}: {side} {'is' if judged else 'is not'} judged, the lock's row is "
                             f"{'a stretch' if row.get('stretch') else 'a binding'} row")
        elif present:
            found.append(f"{name}: {side} {limit_value(entry[side])!r}, the lock has none")

    conditions = parameter.get("conditions") or {}
    samples = row.get("samples")
    tool = parameter.get("tool")
    tool = next(iter(tool.values())) if isinstance(tool, dict) and tool else {}
    tool = tool if isinstance(tool, dict) else {}
    if samples:
        iterations = conditions.get("iterations") or {}
        count = None
        if iterations.get("step") == "linear" and float(iterations.get("stepsize", 1)) == 1:
            count = int(iterations.get("maximum", 0)) - int(iterations.get("minimum", 0)) + 1
        if count != samples or tool.get("collate") != "iterations":
            found.append(f"{name}: {count} collated samples, the lock has {samples}")
        statistic = row.get("statistic", "")
        if STATISTICS.get(statistic) != tool.get("script"):
            found.append(f"{name}: script {tool.get('script')!r} for the statistic {statistic!r}")
        corners = (conditions.get("corner") or {}).get("enumerate")
        wanted = row.get("corners", ["tt"])
        if corners != wanted:
            found.append(f"{name}: samples at {corners}, the lock's at {wanted}")
    elif "iterations" in conditions:
        found.append(f"{name}: samples, the lock has none")
    elif "corners" in row and (conditions.get("corner") or {}).get("enumerate") != row["corners"]:
        found.append(f"{name}: corners {(conditions.get('corner') or {}).get('enumerate')}, the lock has {row['corners']}")
    elif "corners" not in row and "corner" in conditions:
        found.append(f"{name}: its own corners {conditions['corner'].get('enumerate')}, the lock has every corner")
    return found


def compare_corners(sheet, limits):
    try:
        corners = read_corners(limits)
    except CornerError as error:
        raise DatasheetError(str(error)) from error
    given = sheet.get("corners") or {}
    found = []
    if list(given) != [corner.name for corner in corners]:
        found.append(f"corners {list(given)}, the lock has {[corner.name for corner in corners]}")
    for corner in corners:
        entry = given.get(corner.name) or {}
        wanted = {"process": corner.mos.removeprefix("mos_"), "temperature": corner.temp, "vdd": corner.vdd,
                  "ibias": corner.ibias, "res": corner.res.removeprefix("res_"), "cap": corner.cap.removeprefix("cap_")}
        for key, value in wanted.items():
            have = entry.get(key)
            same = have == value if isinstance(value, str) else isinstance(have, (int, float)) and float(have) == value
            if not same:
                found.append(f"corner {corner.name}: {key} {have!r}, the lock has {value!r}")
    enumerated = ((sheet.get("default_conditions") or {}).get("corner") or {}).get("enumerate")
    if enumerated != [corner.name for corner in corners]:
        found.append(f"the condition corner runs {enumerated}, the lock has {[corner.name for corner in corners]}")
    return found


def compare(sheet, limits, symbol=None):
    """Every way in which the datasheet differs from the locked table (and the symbol's pins); empty when equal."""
    rows = read_rows(limits)
    parameters = sheet["parameters"]
    names = [row["name"] for row in rows]
    found = [f"{name}: not in the datasheet" for name in names if name not in parameters]
    found += [f"{name}: not a row of the lock" for name in parameters if name not in names]
    for row in rows:
        if row["name"] in parameters:
            found += compare_row(row, parameters[row["name"]])
    found += compare_corners(sheet, limits)
    if symbol:
        pins, given = symbol_pins(symbol), list((sheet.get("pins") or {}))
        if sorted(pins) != sorted(given):
            found.append(f"pins {sorted(set(given) ^ set(pins))} differ from the symbol's")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="a CACE datasheet against its locked specification table")
    parser.add_argument("datasheet", type=Path)
    parser.add_argument("limits", type=Path)
    parser.add_argument("--symbol", type=Path)
    arguments = parser.parse_args(argv)
    try:
        found = compare(read_sheet(arguments.datasheet), arguments.limits, arguments.symbol)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"differs: {line}")
    print(f"{arguments.datasheet}: {'differs from' if found else 'equals'} {arguments.limits}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
