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


def break_net(text, cell, instance, net, new):
    """Move one terminal of an instance in a subcircuit from net to a new net, so a probe can sit between them."""
    lines = _logical_lines(text)
    inside, found = None, []
    for number, line in enumerate(lines):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() if len(words) > 1 else None
        elif keyword == ".ends":
            inside = None
        elif inside == cell.lower() and keyword == instance.lower():
            found.append(number)
    if not found:
        raise ProbeError(f"no instance {instance} in subcircuit {cell}")
    if len(found) > 1:
        raise ProbeError(f"instance {instance} appears {len(found)} times in subcircuit {cell}")

    words = lines[found[0]].split()
    params = next((k for k, word in enumerate(words) if "=" in word), len(words))
    nodes = [k for k in range(1, params - 1) if words[k].lower() == net.lower()]
    if len(nodes) != 1:
        raise ProbeError(f"instance {instance} of {cell} has {len(nodes)} terminals on {net}, one expected")
    if any(word.lower() == new.lower() for line in lines for word in re.split(r"[\s=()]+", line)):
        raise ProbeError(f"net {new} already exists")
    words[nodes[0]] = new
    lines[found[0]] = " ".join(words)
    return "\n".join(lines)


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
    """Write and run the probed deck; breaks are (cell, instance, net, new net)."""
    folder, text = Path(folder), Path(netlist).read_text()
    for cell, instance, net, new in breaks:
        text = break_net(text, cell, instance, net, new)
    (folder / "cells_probed.spice").write_text(text + "\n")
    header_text = Path(header).read_text()
    body = bench_body(Path(deck).read_text(), header_text)
    (folder / "probed.sp").write_text(
        f"* probed {Path(deck).name}\n.include \"{Path(header).resolve()}\"\n.include cells_probed.spice\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", "probed.sp"], cwd=folder, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


