import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

SUBSTRATE = "untied_substrate"
GROUND = "0"
STAGE = "th_stage1"
BLOCK = "track_hold"
MAIN_GATES = ("g1p", "g1n", "g2p", "g2n")
# W of M1 and M2 together, four devices of 16 um
MAIN_WIDTH_UM = 64.0

# spare beyond the common-mode rows, kept for the top-level wiring
SPARE_DEG = 5.0
CM_LIMIT_DEG = 55.0
CROSSOVER_FLOOR_MHZ = 20.0
FAULT_BOUND_MHZ = 20.0


class SubstituteError(ValueError):
    pass


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckts(lines):
    """Each .subckt of the lines as name -> (first line, line after .ends, ports)."""
    found = {}
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise SubstituteError(f"line {index + 1}: a .subckt without a name")
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            end = index + 1
            while end < len(lines) and (lines[end].split() or [""])[0].lower() != ".ends":
                end += 1
            if end == len(lines):
                raise SubstituteError(f"subcircuit {name} has no .ends")
            if name in found:
                raise SubstituteError(f"subcircuit {name} is defined twice")
            found[name] = (index, end + 1, ports)
            index = end + 1
        else:
            index += 1
    return found


def table_cells(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SubstituteError(f"{path}: {error}") from error
    names = [entry.get("name") for entry in table.get("cell", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise SubstituteError(f"{path} lists no named cell")
    return names


def used_cells(text, cells):
    """The cells of the table whose subcircuits the netlist defines, in the netlist's order."""
    found = subckts(logical_lines(text))
    return [name for name in found if name in set(cells)]


def tie_substrate(lines, ports):
    """The extracted cell's untied substrate joined to its vss port: the net takes the port's name and its own
    ties to ground go, with any element that the renaming leaves across one node."""
    if not any(SUBSTRATE in line.split() for line in lines):
        return lines
    if "vss" not in ports:
        raise SubstituteError("the cell has an untied substrate but no vss port to tie it to")
    tied = []
    for line in lines:
        words = line.split()
        if words and words[0][0].upper() in "RC" and SUBSTRATE in words[1:3]:
            nodes = ["vss" if word == SUBSTRATE else word for word in words[1:3]]
            if GROUND in nodes or nodes[0] == nodes[1]:
                continue
        tied.append(" ".join("vss" if word == SUBSTRATE else word for word in words) if words else line)
    return tied


def extracted_subckt(name, ports, folder):
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise SubstituteError(f"no extracted netlist of {name} ({path})")
    lines = logical_lines(path.read_text())
    found = subckts(lines)
    if name not in found:
        raise SubstituteError(f"{path} holds no subcircuit {name}")
    first, last, extracted_ports = found[name]
    if extracted_ports != ports:
        raise SubstituteError(f"{path}: ports {' '.join(extracted_ports)} differ from the schematic's "
                              f"{' '.join(ports)}")
    return tie_substrate(lines[first:last], ports)


def substitute(text, cells, folder):
    """The netlist with the subcircuit of each named cell replaced by its extracted netlist from folder."""
    lines = logical_lines(text)
    found = subckts(lines)
    missing = [name for name in cells if name not in found]
    if missing:
        raise SubstituteError(f"the netlist defines no subcircuit {missing[0]}")
    extracted = {name: extracted_subckt(name, found[name][2], folder) for name in cells}
    for name in sorted(cells, key=lambda name: found[name][0], reverse=True):
        first, last, _ = found[name]
        lines[first:last] = [f"* {name}: extracted netlist"] + extracted[name]
    return "\n".join(lines) + "\n"


def halve_main_pairs(text, stage=STAGE):
    """W of M1 and M2 halved, the input-pair fault of the track-and-hold: every device of the first stage whose
    gate is a main or feedback input, one line a device in the schematic or one a finger once extracted."""
    lines = logical_lines(text)
    found = subckts(lines)
    if stage not in found:
        raise SubstituteError(f"the netlist defines no subcircuit {stage}")
    first, last, _ = found[stage]
    total = 0.0
    for index in range(first + 1, last - 1):
        words = lines[index].split()
        # with wire resistance, a piece of a net is named NET__SUFFIX
        gate = words[2].split("__")[0] if len(words) > 2 else ""
        if len(words) < 6 or words[0][0].upper() not in "XM" or words[5] != "sg13_hv_nmos" or gate not in MAIN_GATES:
            continue
        match = re.search(r"(?<=\s)w=([0-9.]+(?:e[-+]?[0-9]+)?)u(?=\s|$)", lines[index])
        if match is None:
            raise SubstituteError(f"{words[0]} of {stage} gives no W in um: {lines[index]}")
        width = float(match.group(1))
        total += width
        lines[index] = lines[index][:match.start()] + f"w={width / 2:g}u" + lines[index][match.end():]
    if abs(total - MAIN_WIDTH_UM) > 1e-6:
        raise SubstituteError(f"the devices of {stage} on {', '.join(MAIN_GATES)} add up to {total:g} um of W, "
                              f"not the {MAIN_WIDTH_UM:g} um of M1 and M2")
    return "\n".join(lines) + "\n"


def add_wiring(text, wiring, block=BLOCK):
    """A capacitor from each named net of the block to vss, an allowance for wiring not yet drawn."""
    lines = logical_lines(text)
    found = subckts(lines)
    if block not in found:
        raise SubstituteError(f"the netlist defines no subcircuit {block}")
    first, last, ports = found[block]
    nets = set(ports)
    for line in lines[first + 1:last - 1]:
        nets.update(word for word in line.split()[1:] if "=" not in word)
    added = []
    for net, farad in wiring:
        if net not in nets:
            raise SubstituteError(f"{block} has no net {net} for a wiring allowance")
        if not farad > 0:
            raise SubstituteError(f"the wiring allowance of {net} must be a positive capacitance, not {farad!r}")
        added.append(f"Cwire_{net} {net} vss {farad:g}")
    lines[last - 1:last - 1] = ["* allowance for the top-level wiring"] + added
    return "\n".join(lines) + "\n"


def wiring_argument(text):
    """NET=FARAD, for example outp=40e-15."""
    net, _, value = text.partition("=")
    try:
        farad = float(value)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"{text!r} is not NET=FARAD") from error
    if not net:
        raise argparse.ArgumentTypeError(f"{text!r} is not NET=FARAD")
    return net, farad


# comparison of the benches with the schematic's

def read_values(path):
    """values.csv of signoff sim as (row, corner) -> value."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SubstituteError(f"{path}: {error}") from error
    values = {}
    for number, row in enumerate(rows, start=2):
        try:
            values[(row["row"], row["where"])] = float(row["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise SubstituteError(f"{path}, line {number}: cannot read {row}") from error
    if not values:
        raise SubstituteError(f"{path} holds no value")
    return values


def need(values, key, source):
    if key not in values:
        raise SubstituteError(f"{source} has no {key[0]} at {key[1]}")
    return values[key]


def compare(schematic, cells, halved, corners=("tt", "slow", "fast")):
    """Lines of the side-by-side table and the list of misses of the spare and the crossover window."""
    rows = [("unity_gain", "MHz"), ("phase_margin", "deg"), ("main_cm_phase_margin", "deg"),
            ("aux_cm_phase_margin", "deg")]
    lines = [f"{'row':<22} {'corner':<6} {'schematic':>10} {'cells':>10}"]
    misses = []
    for row, unit in rows:
        for corner in corners:
            before = need(schematic, (row, corner), "the schematic run")
            after = need(cells, (row, corner), "the run with extracted cells")
            lines.append(f"{row:<22} {corner:<6} {before:>10.2f} {after:>10.2f} {unit}")
            if row.endswith("cm_phase_margin") and after < CM_LIMIT_DEG + SPARE_DEG:
                misses.append(f"{row} at {corner}: {after:.2f} deg, below {CM_LIMIT_DEG + SPARE_DEG:g} deg")

    slow = need(cells, ("unity_gain", "slow"), "the run with extracted cells")
    half = need(halved, ("unity_gain", "slow"), "the run with W of M1 and M2 halved")
    lines.append(f"{'unity_gain, W halved':<22} {'slow':<6} {'':>10} {half:>10.2f} MHz")
    if slow < CROSSOVER_FLOOR_MHZ:
        misses.append(f"unity_gain at slow: {slow:.2f} MHz, below {CROSSOVER_FLOOR_MHZ:g} MHz")
    if half >= FAULT_BOUND_MHZ:
        misses.append(f"unity_gain at slow with W halved: {half:.2f} MHz, not below {FAULT_BOUND_MHZ:g} MHz, "
                      f"so the input-pair fault would not be caught")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block netlists with extracted primitive cells.")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("cells", help="the table's cells that the netlist defines")
    listing.add_argument("netlist")
    listing.add_argument("--table", default="layout/primitives.toml")
    build = commands.add_parser("build", help="the netlist with the extracted cells in place")
    build.add_argument("netlist")
    build.add_argument("--table", default="layout/primitives.toml")
    build.add_argument("--extracted", required=True)
    build.add_argument("--out", required=True)
    build.add_argument("--halved", help="a second netlist with W of M1 and M2 halved")
    build.add_argument("--also", nargs="*", default=[], help="cells outside the table to replace too")
    build.add_argument("--wiring", type=wiring_argument, action="append", default=[],
                       help="NET=FARAD, a capacitor to vss on a net of the block, in both netlists")
    table = commands.add_parser("compare", help="schematic and extracted cells side by side")
    table.add_argument("schematic")
    table.add_argument("cells")
    table.add_argument("halved")
    args = parser.parse_args(argv)

    try:
        if args.command == "cells":
            print(" ".join(used_cells(Path(args.netlist).read_text(), table_cells(args.table))))
            return 0
        if args.command == "build":
            text = Path(args.netlist).read_text()
            result = substitute(text, used_cells(text, table_cells(args.table)) + args.also, args.extracted)
            if args.wiring:
                result = add_wiring(result, args.wiring)
            Path(args.out).write_text(result)
            if args.halved:
                Path(args.halved).write_text(halve_main_pairs(result))
            return 0
        lines, misses = compare(read_values(args.schematic), read_values(args.cells), read_values(args.halved))
    except (OSError, SubstituteError) as error:
        print(f"substitute: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for miss in misses:
        print(f"MISS  {miss}")
    print("EXTRACTED CELLS " + ("MISS" if misses else "PASS") +
          f": common-mode margins at least {CM_LIMIT_DEG + SPARE_DEG:g} deg, slow crossover from "
          f"{CROSSOVER_FLOOR_MHZ:g} MHz to the fault bound")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
