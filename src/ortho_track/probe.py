import re
import subprocess
from pathlib import Path


class ProbeError(ValueError):
    pass


def _logical_lines(text):
    """Netlist lines with continuations joined, comments kept as they are."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# a MOS line of a flat netlist: an M line, or an X line of a kit transistor such as sg13_hv_nmos
MOS_MODEL = re.compile(r"[np]mos", re.I)
PARAMETERS = re.compile(r"(?:\s+\w+=(?:\{[^{}]*\}|[^\s{}=]+))*\s*")


def _cell_lines(lines, cell):
    """Numbers of the element lines in one subcircuit, or None where the text has no such subcircuit."""
    inside, seen, numbers = False, False, []
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise ProbeError(f"subcircuit {cell} is not closed")
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            seen = seen or inside
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("."):
            numbers.append(number)
    if inside:
        raise ProbeError(f"subcircuit {cell} is not closed")
    return numbers if seen else None


def _refuse_existing(lines, new):
    """A new net must not be in the text yet, neither whole nor as pieces NEW__*."""
    for line in lines:
        for word in re.split(r"[\s=(){},]+", line.lower()):
            if word == new.lower() or word.startswith(new.lower() + "__"):
                raise ProbeError(f"net {new} already exists")


def _on(node, net):
    """Whether a node is the net or one of the pieces NET__* that extraction with resistance gives it."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def _element(line, cell):
    """Name, nodes and model or value of an element line; a line that can't be one fails."""
    line = re.sub(r"\s*=\s*", "=", line.strip())
    start = re.search(r"\s\w+=", line)
    head, tail = (line[:start.start()], line[start.start():]) if start else (line, "")
    words = head.split()
    garbled = ProbeError(f"garbled line in subcircuit {cell}: {line}")
    if not re.fullmatch(r"[a-z][^\s=(){}]*", words[0], re.I) or not PARAMETERS.fullmatch(tail):
        raise garbled
    letter = words[0][0].lower()
    # a resistor, capacitor or inductor may give its value as a parameter, r=1k
    least = {"m": 6, "r": 4, "c": 4, "l": 4}.get(letter, 3) - (letter in "rcl" and bool(tail))
    if len(words) < least:
        raise garbled
    if letter in "rcl":
        return words[0], words[1:3], " ".join(words[3:])
    if letter == "m" or (letter == "x" and MOS_MODEL.search(words[-1])):
        if len(words) != 6:
            raise garbled
    return words[0], words[1:-1], words[-1]


def holds_instance(text, cell, instance):
    """Whether a subcircuit holds a line of the named instance, as a hierarchical netlist does."""
    lines = _logical_lines(text)
    numbers = _cell_lines(lines, cell) or []
    return any(lines[number].split()[0].lower() == instance.lower() for number in numbers)


def break_net(text, cell, instance, net, new):
    """Move one terminal of an instance in a subcircuit from net to a new net, so a probe can sit between them."""
    lines = _logical_lines(text)
    found = [number for number in _cell_lines(lines, cell) or []
             if lines[number].split()[0].lower() == instance.lower()]
    if not found:
        raise ProbeError(f"no instance {instance} in subcircuit {cell}")
    if len(found) > 1:
        raise ProbeError(f"instance {instance} appears {len(found)} times in subcircuit {cell}")

    words = lines[found[0]].split()
    params = next((k for k, word in enumerate(words) if "=" in word), len(words))
    nodes = [k for k in range(1, params - 1) if words[k].lower() == net.lower()]
    if len(nodes) != 1:
        raise ProbeError(f"instance {instance} of {cell} has {len(nodes)} terminals on {net}, one expected")
    _refuse_existing(lines, new)
    words[nodes[0]] = new
    lines[found[0]] = " ".join(words)
    return "\n".join(lines)


def break_gated(text, cell, phases, net, new):
    """Move the drains and sources on net of the transistors that the phases gate in a flat subcircuit to a new net.

    An extracted netlist has no switch instance: its transistors are renumbered lines with nodes drain, gate,
    source and bulk, and with resistance a net is also in pieces NET__*. Each phase must gate at least one moved
    transistor, since a half of a transmission gate left in place would close the loop again. Resistors and
    capacitors stay, so the wiring of net stays on the side that drives it."""
    lines = _logical_lines(text)
    numbers = _cell_lines(lines, cell)
    if numbers is None:
        raise ProbeError(f"no subcircuit {cell}")
    elements = {number: _element(lines[number], cell) for number in numbers}
    _refuse_existing(lines, new)

    # a truncated line can read as an instance whose subcircuit is one of the cell's nets
    nets = {node.lower() for _, nodes, _ in elements.values() for node in nodes}
    for number, (name, nodes, model) in elements.items():
        if name[0].lower() == "x" and model.lower() in nets:
            raise ProbeError(f"garbled line in subcircuit {cell}: {lines[number].strip()} ({model} is a net)")

    # move the channel terminals of the gated transistors
    moved = {phase: 0 for phase in phases}
    for number, (name, nodes, model) in elements.items():
        transistor = name[0].lower() == "m" or (name[0].lower() == "x" and MOS_MODEL.search(model))
        phase = next((phase for phase in phases if _on(nodes[1], phase)), None) if transistor else None
        ends = [k for k in (0, 2) if _on(nodes[k], net)] if phase else []
        if not ends:
            continue
        words = re.sub(r"\s*=\s*", "=", lines[number].strip()).split()
        for k in ends:
            words[k + 1] = new
        lines[number] = " ".join(words)
        moved[phase] += 1
    idle = [phase for phase in phases if not moved[phase]]
    if idle:
        raise ProbeError(
            f"no transistor gated by {', '.join(idle)} has a drain or source on {net} in subcircuit {cell}")
    return "\n".join(lines)


def break_switch(text, cell, instance, phases, net, new):
    """Break net at a switch: at the named instance where the subcircuit holds it, as a schematic netlist does,
    else at the transistors that the phases gate, as in a flat extracted netlist, where no instance keeps its name."""
    if holds_instance(text, cell, instance):
        return break_net(text, cell, instance, net, new)
    try:
        return break_gated(text, cell, phases, net, new)
    except ProbeError as error:
        raise ProbeError(f"no instance {instance} in subcircuit {cell}, and {error}") from error


def bench_body(text, header):
    """A top-level deck less its title, .lib lines, own subcircuits, .end and the .param lines that the header sets."""
    given = set(re.findall(r"(?im)^\.param\s+(\w+)\s*=", header))
    body, depth = [], 0
    for line in _logical_lines(text)[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            depth += 1
        if depth == 0 and keyword not in (".lib", ".end"):
            names = re.findall(r"(\w+)\s*=", line) if keyword == ".param" else []
            if not (names and set(name.lower() for name in names) <= {name.lower() for name in given}):
                body.append(line)
        if keyword == ".ends":
            depth -= 1
    if depth != 0:
        raise ProbeError("unbalanced .subckt and .ends in the bench deck")
    if not any(line.lower().startswith(".control") for line in body):
        raise ProbeError("the bench deck has no control block")
    return "\n".join(body)


def run(deck, breaks, folder, netlist, header):
    """Write and run the probed deck; breaks are (cell, instance, phases, net, new net)."""
    folder, text = Path(folder), Path(netlist).read_text()
    for cell, instance, phases, net, new in breaks:
        text = break_switch(text, cell, instance, phases, net, new)
    (folder / "cells_probed.spice").write_text(text + "\n")
    header_text = Path(header).read_text()
    body = bench_body(Path(deck).read_text(), header_text)
    (folder / "probed.sp").write_text(
        f"* probed {Path(deck).name}\n.include \"{Path(header).resolve()}\"\n.include cells_probed.spice\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", "probed.sp"], cwd=folder, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


