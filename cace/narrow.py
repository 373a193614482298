import argparse
import os
import sys
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent


class NarrowError(ValueError):
    pass


def narrow(sheet, parameters, corners=None, samples=None, folder="build/cace-narrow"):
    """A copy of the datasheet with some parameters, corners and samples, writing under folder."""
    known = sheet.get("parameters") or {}
    missing = [name for name in parameters if name not in known]
    if missing or not parameters:
        raise NarrowError(f"the datasheet has no parameter {', '.join(missing) or '(none named)'}")
    sheet = dict(sheet, parameters={name: dict(known[name]) for name in parameters})

    if corners:
        every = sheet["default_conditions"]["corner"]["enumerate"]
        unknown = [corner for corner in corners if corner not in every]
        if unknown:
            raise NarrowError(f"the datasheet has no corner {', '.join(unknown)}")
        sheet["default_conditions"] = dict(sheet["default_conditions"])
        sheet["default_conditions"]["corner"] = dict(sheet["default_conditions"]["corner"], enumerate=list(corners))
        for name, parameter in sheet["parameters"].items():
            own = (parameter.get("conditions") or {}).get("corner")
            if own and not set(own.get("enumerate", [])) <= set(corners):
                raise NarrowError(f"parameter {name} runs at its own corners {own.get('enumerate')}")

    if samples is not None:
        if samples < 2:
            raise NarrowError(f"{samples} samples give no sigma")
        for parameter in sheet["parameters"].values():
            conditions = parameter.get("conditions") or {}
            if "iterations" in conditions:
                parameter["conditions"] = dict(conditions, iterations=dict(conditions["iterations"], maximum=samples))

    paths = dict(sheet["paths"])
    paths.update(netlist=f"{folder}/netlist", runs=f"{folder}/runs", documentation=f"{folder}/doc")
    sheet["paths"] = paths
    return sheet


def main(argv=None):
    parser = argparse.ArgumentParser(description="a datasheet narrowed to some parameters, corners and samples")
    parser.add_argument("datasheet", type=Path)
    parser.add_argument("--parameters", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+")
    parser.add_argument("--samples", type=int)
    parser.add_argument("--out", type=Path, required=True, help="folder under the project for the copy and its runs")
    arguments = parser.parse_args(argv)

    try:
        sheet = yaml.safe_load(arguments.datasheet.read_text())
        if not isinstance(sheet, dict) or "paths" not in sheet or "default_conditions" not in sheet:
            raise NarrowError(f"{arguments.datasheet} is no CACE datasheet")
        out = arguments.out.resolve()
        folder = os.path.relpath(out, ROOT)
        sheet = narrow(sheet, arguments.parameters, arguments.corners, arguments.samples, folder)
        sheet["paths"]["root"] = os.path.relpath(ROOT, out)
    except (NarrowError, OSError, yaml.YAMLError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    (out / arguments.datasheet.name).write_text(yaml.safe_dump(sheet, sort_keys=False))
    return 0


if __name__ == "__main__":
    sys.exit(main())
