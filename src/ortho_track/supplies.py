import argparse
import sys
from pathlib import Path

from .substitute import logical_lines

SUPPLIES = ("vdd", "vss")
# element letters whose lines this step understands; any other element in the cell is refused
KNOWN = "RCXM"


class SupplyError(ValueError):
    pass


def supply_of(node, supplies):
    base = node.split("__")[0]
    return base if base in supplies else None


def merged(node, supplies):
    return supply_of(node, supplies) or node


def merge_supplies(text, cell, supplies=SUPPLIES):
    """The flat extracted netlist of cell with every piece of each supply net joined into the net itself.

    The supply networks' resistors and the capacitors that then have both ends on one node are dropped, and so
    is a transistor whose four terminals all lie on one supply (a shorted dummy), which then carries nothing.
    Every other element keeps its values, so the signal nets keep their resistance and every capacitance to
    the supplies stays. Returns the new text and the counts of what was dropped."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == cell]
    if len(starts) != 1:
        raise SupplyError(f"the netlist holds {len(starts)} subcircuits {cell}, one expected")
    start = starts[0]
    ports = lines[start].split()[2:]
    missing = [supply for supply in supplies if supply not in ports]
    if missing:
        raise SupplyError(f"{cell} has no port {missing[0]}")
    dropped = {"resistors": 0, "capacitors": 0, "transistors": 0}
    out = lines[:start + 1]
    end = None
    for index in range(start + 1, len(lines)):
        line = lines[index]
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        if words[0].lower() == ".ends":
            end = index
            break
        letter = words[0][0].upper()
        if letter not in KNOWN:
            raise SupplyError(f"line {index + 1}: element {words[0]} is not read by this step")
        values = next((k for k, word in enumerate(words) if "=" in word), len(words))
        if letter in "RC":
            if len(words) < 4 or values < 4:
                raise SupplyError(f"line {index + 1}: {words[0]} has no two nodes and a value")
            a, b = merged(words[1], supplies), merged(words[2], supplies)
            if a == b and supply_of(a, supplies):
                dropped["resistors" if letter == "R" else "capacitors"] += 1
                continue
            words[1], words[2] = a, b
        else:
            # nodes run up to the model, the word before the first parameter
            if values < 3:
                raise SupplyError(f"line {index + 1}: {words[0]} has no terminal and a model")
            nodes = [merged(node, supplies) for node in words[1:values - 1]]
            if len(nodes) == 4 and len(set(nodes)) == 1 and supply_of(nodes[0], supplies):
                dropped["transistors"] += 1
                continue
            words[1:values - 1] = nodes
        out.append(" ".join(words))
    if end is None:
        raise SupplyError(f"{cell} is not closed by .ends")
    out += lines[end:]
    return "\n".join(out), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description="Joins the pieces of the supply nets of a flat extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)
    try:
        text, dropped = merge_supplies(Path(args.netlist).read_text(), args.cell)
    except (SupplyError, OSError) as error:
        print(f"supplies: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text + "\n")
    print(f"supplies: {args.cell}: dropped {dropped['resistors']} resistors, {dropped['capacitors']} capacitors and "
          f"{dropped['transistors']} shorted transistors; wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
