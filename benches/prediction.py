import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "src"), str(ROOT / ".deps"), str(ROOT / "sizing")]

import track_hold as sizing  # noqa: E402
from ortho_track.probe import ProbeError, bench_body  # noqa: E402
from ortho_track.substitute import SubstituteError, logical_lines, subckts  # noqa: E402

DECK_FIGURES = ["residual_zero_mv", "residual_full_mv", "residual_step_mv", "stored_voc_mv", "stored_voc_zero_mv",
                "injected_mv", "difference_uv", "settle_zero_uv", "settle_full_uv", "settle_step_uv",
                "settle_difference_uv", "attenuation_ppm"]
ENVIRONMENT = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"]


class PredictionError(ValueError):
    pass


# logs

def read_figures(path, names):
    """The named 'name = number' lines of an ngspice log, each printed once and finite."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path}: no log")
    text = path.read_text(errors="replace")
    figures, missing = {}, []
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=(.*)$", text)
        if not values:
            missing.append(name)
            continue
        if len(values) > 1:
            raise PredictionError(f"{path}: {name} is printed {len(values)} times")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise PredictionError(f"{path}: {name} = '{values[0].strip()}' is not a number") from None
        if not math.isfinite(figures[name]):
            raise PredictionError(f"{path}: {name} is {values[0].strip()}")
    if missing:
        raise PredictionError(f"{path}: no value for {', '.join(missing)}")
    return figures


# figures

def predicted_figures(sizes):
    """The sizing script's figures of one corner, in the units of their names."""
    figures = {
        "g_oc": sizes["g_oc"],
        "gm1_us": 1e6 * sizes["gm1"], "gm2_us": 1e6 * sizes["gm2"],
        "gm3_us": 1e6 * sizes["gm3"], "gm3_chord_us": 1e6 * sizes["gm3_chord"],
        "rdeg_model_ohm": sizes["rdeg_model"],
        "a_aux": sizes["a_aux"], "t_aux": sizes["t_aux"],
        "hold_voc_mv": 1e3 * sizes["voc_simulated"],
        "predicted_voc_plain_mv": 1e3 * sizes["voc_plain"],
        "predicted_injected_plain_mv": 1e3 * sizes["injected_plain"],
    }
    if sizes["body"]:
        figures.update({"gmb_over_gm_m1": sizes["eta1"], "gm1_body_us": 1e6 * sizes["gm1_body"],
                        "gm2_body_us": 1e6 * sizes["gm2_body"]})
    figures.update({
        "predicted_voc_mv": 1e3 * sizes["voc_predicted"],
        "predicted_attenuation_ppm": 1e6 * sizes["attenuation"],
        "predicted_injected_mv": 1e3 * sizes["injected"],
    })
    return figures


def ratio(predicted, simulated, what):
    if not math.isfinite(predicted) or not math.isfinite(simulated) or simulated == 0:
        raise PredictionError(f"{what}: {predicted!r} over {simulated!r} gives no ratio")
    return predicted / simulated


def ratios(predicted, simulated):
    """Predicted over simulated, signs kept, so a stored offset of the wrong sign reads negative."""
    stored = simulated["stored_voc_mv"] - simulated["stored_voc_zero_mv"]
    return {
        "stored_voc_difference_mv": stored,
        "voc_ratio": ratio(predicted["predicted_voc_mv"], stored, "voc_ratio"),
        "voc_plain_ratio": ratio(predicted["predicted_voc_plain_mv"], stored, "voc_plain_ratio"),
        "hold_voc_ratio": ratio(predicted["predicted_voc_mv"], predicted["hold_voc_mv"], "hold_voc_ratio"),
        "attenuation_ratio": ratio(predicted["predicted_attenuation_ppm"], simulated["attenuation_ppm"],
                                   "attenuation_ratio"),
        "injected_ratio": ratio(predicted["predicted_injected_mv"], simulated["injected_mv"], "injected_ratio"),
    }


# device groups of a flat netlist

BLOCK = "track_hold"
# the schematic netlists of the project's cells, for the probes of the operating-point deck
CELL_NETLISTS = sizing.NETLIST.parent
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
# over fingers in parallel these add; a ratio such as vth or gm/id would not
ADDING = ("gm", "gds", "gmb", "ids")
# sizes agree within this fraction after extraction, as in the sign-off's LVS
SIZE_TOLERANCE = 0.01
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
DEVICE_VECTOR = re.compile(r"@n\.x1\.([\w.]+)\.n(\w+)\[(\w+)\]")
LET_LINE = re.compile(r"^let\s+(\w+)\s*=\s*(.*?)\s*$")
PROBED_NET = re.compile(r"\bv\(x1\.(\w+)\)")


@dataclass(frozen=True)
class Group:
    """The devices of a flat netlist that stand for one device of the schematic, found by their connections."""
    label: str
    model: str
    gate: str
    channel: str | None
    width_um: float
    length_um: float
    units: int = 1


# keyed by the schematic path below x1 that th_op.spice reads; W and L as drawn in the schematic
GROUPS = {
    "xs1.xm1p": Group("M1 on offset1_b", "sg13_hv_nmos", "offset1_b", None, 16.0, 1.0),
    "xs1.xm1n": Group("M1 on g1n", "sg13_hv_nmos", "g1n", None, 16.0, 1.0),
    "xs1.xm2p": Group("M2 on g2p", "sg13_hv_nmos", "g2p", None, 16.0, 1.0),
    "xs1.xm2n": Group("M2 on offset2_b", "sg13_hv_nmos", "offset2_b", None, 16.0, 1.0),
    "xs1.xm3p": Group("M3 on g3p", "sg13_hv_nmos", "g3p", None, 24.0, 1.0),
    "xs1.xm3n": Group("M3 on offset3_b", "sg13_hv_nmos", "offset3_b", None, 24.0, 1.0),
    "xs1.xmca": Group("cascode of stage 1 on a", "sg13_hv_nmos", "ncas", "a", 20.0, 0.45),
    "xoap.xmp": Group("auxiliary output PMOS on voc_p", "sg13_hv_pmos", "aux_gate_p", "voc_p", 14.0, 0.4),
    "xoan.xmp": Group("auxiliary output PMOS on voc_n", "sg13_hv_pmos", "aux_gate_n", "voc_n", 14.0, 0.4),
    # the five units of a side share gate and output, so the group reads as five units and the deck divides
    "xo1p.xmp": Group("main output PMOS on outp", "sg13_hv_pmos", "g6p", "outp", 70.0, 0.4, units=5),
    "xo1n.xmp": Group("main output PMOS on outn", "sg13_hv_pmos", "g6n", "outn", 70.0, 0.4, units=5),
}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    multiplier: float
    line: int


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def net_of(node):
    """The net of a node: with wire resistance, the other pieces of a net are NET__SUFFIX."""
    return node.lower().split("__")[0]


def mos_device(words, number, source):
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5:
        raise PredictionError(f"{source}, line {number}: {words[0]} has {len(nodes) - 1} nodes, "
                              f"a MOS device 4: {' '.join(words)}")
    if not re.fullmatch(r"x\w+", words[0], re.IGNORECASE):
        raise PredictionError(f"{source}, line {number}: {words[0]} is no name that an ngspice vector can hold")
    if nodes[4].lower() not in MOS_MODELS:
        raise PredictionError(f"{source}, line {number}: {words[0]} has its model among its nodes: "
                              f"{' '.join(words)}")
    values = {}
    for word in words[1:]:
        if "=" not in word:
            continue
        key, _, value = word.partition("=")
        if key.lower() in ("w", "l", "m"):
            try:
                values[key.lower()] = spice_number(value)
            except ValueError:
                raise PredictionError(f"{source}, line {number}: {words[0]} has {word}, not a number") from None
    for key in ("w", "l"):
        if not values.get(key, 0) > 0:
            raise PredictionError(f"{source}, line {number}: {words[0]} gives no positive {key.upper()}")
    multiplier = values.get("m", 1.0)
    if not multiplier > 0:
        raise PredictionError(f"{source}, line {number}: {words[0]} has m={multiplier:g}")
    return Device(name=words[0].lower(), model=nodes[4].lower(), drain=net_of(nodes[0]), gate=net_of(nodes[1]),
                  source=net_of(nodes[2]), width=values["w"], length=values["l"], multiplier=multiplier, line=number)


def element_nodes(words):
    """The nodes of an element line: a subcircuit's name and the values of two-terminal elements are not nodes."""
    nodes = [word for word in words[1:] if "=" not in word]
    if words[0][0].upper() == "X":
        return nodes[:-1]
    return nodes[:{"M": 4, "Q": 3}.get(words[0][0].upper(), 2)]


def block_devices(text, source="netlist"):
    """The MOS devices and the nets of the subcircuit track_hold, or None for the devices when it holds none
    itself, as the schematic's hierarchy, whose devices keep their names."""
    # continuations joined, each line keeping the number of its first line for the messages
    numbers, lines = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            numbers.append(number)
            lines.append(line)
    try:
        found = subckts(lines)
    except SubstituteError as error:
        raise PredictionError(f"{source}: {error}") from error
    if BLOCK not in found:
        raise PredictionError(f"{source} holds no subcircuit {BLOCK}")
    first, last, ports = found[BLOCK]
    devices, nets = [], {net_of(port) for port in ports}
    for index in range(first + 1, last - 1):
        words = lines[index].split()
        if not words or words[0][0] in "*.":
            continue
        nets.update(net_of(node) for node in element_nodes(words))
        if words[0][0].upper() == "X" and any(word.lower() in MOS_MODELS for word in words[1:]):
            devices.append(mos_device(words, numbers[index], source))
    return (devices or None), nets


def find_group(group, devices, nets, source="netlist"):
    """The devices of one group: the model, the gate net and, where given, a net at one end of the channel."""
    members = [device for device in devices if device.model == group.model and device.gate == group.gate
               and (group.channel is None or group.channel in (device.drain, device.source))]
    where = f"gate on {group.gate}" + (f" and channel on {group.channel}" if group.channel else "")
    if not members:
        missing = [net for net in (group.gate, group.channel) if net and net not in nets]
        if missing:
            raise PredictionError(f"{source}: no net {' or '.join(missing)} in {BLOCK} for {group.label}; "
                                  f"the top cell must label it")
        raise PredictionError(f"{source}: no {group.model} with its {where} ({group.label})")
    names = " ".join(device.name for device in members)
    for device in members:
        if abs(device.length / (group.length_um * 1e-6) - 1) > SIZE_TOLERANCE:
            raise PredictionError(f"{source}: {device.name} (line {device.line}) of {group.label} has "
                                  f"L {device.length * 1e6:g} um, not {group.length_um:g} um")
    width = sum(device.width * device.multiplier for device in members)
    if abs(width / (group.width_um * 1e-6) - 1) > SIZE_TOLERANCE:
        raise PredictionError(f"{source}: the {group.model} devices with {where} ({group.label}) add up to "
                              f"{width * 1e6:g} um of W, not {group.width_um:g} um: {names}")
    return members


def find_groups(devices, nets, source="netlist"):
    return {path: find_group(group, devices, nets, source) for path, group in GROUPS.items()}


def summed_lines(name, path, model, quantity, members, source):
    group = GROUPS[path]
    if model != group.model:
        raise PredictionError(f"{source}: the deck reads {path} as {model}, the group {group.label} is {group.model}")
    if quantity not in ADDING:
        raise PredictionError(f"{source}: {name} reads {quantity} of {path}, which does not add over fingers")
    vectors = [f"@n.x1.{device.name}.n{model}[{quantity}]" for device in members]
    lines = [f"let {name} = {vectors[0]}"] + [f"let {name} = {name} + {vector}" for vector in vectors[1:]]
    if group.units > 1:
        lines.append(f"let {name} = {name} / {group.units}")
    return lines


def flat_deck(deck, groups, nets, source="th_op.spice"):
    """The operating-point deck with each device of the schematic read as the sum over its group. The lines of
    devices outside the groups, which no figure of the prediction takes, are left out with their prints."""
    missing = sorted({net for net in PROBED_NET.findall(deck) if net.lower() not in nets})
    if missing:
        raise PredictionError(f"{source} probes {', '.join(missing)}, which the flat netlist does not name; "
                              f"the top cell must label them")
    kept, left_out = [], []
    for line in deck.splitlines():
        let = LET_LINE.match(line)
        if let and "@n.x1." in let.group(2):
            name, expression = let.groups()
            vector = DEVICE_VECTOR.fullmatch(expression)
            if vector and vector.group(1) in groups:
                path, model, quantity = vector.groups()
                kept.extend(summed_lines(name, path, model, quantity, groups[path], source))
                continue
            grouped = [path for path, _, _ in DEVICE_VECTOR.findall(expression) if path in groups]
            if grouped:
                raise PredictionError(f"{source}: '{line.strip()}' reads {grouped[0]} in an expression, "
                                      f"which a group of devices cannot stand in for")
            left_out.append(name)
            continue
        words = line.split()
        if words and words[0] == "print":
            printed = [word for word in words[1:] if word not in left_out]
            if printed:
                kept.append(" ".join(["print"] + printed))
            continue
        used = [name for name in left_out if not line.startswith("*") and re.search(rf"\b{name}\b", line)]
        if used:
            raise PredictionError(f"{source}: '{line.strip()}' takes {', '.join(used)}, which the flat netlist "
                                  f"does not give")
        kept.append(line)
    listing = [f"* {GROUPS[path].label} ({path}): {' '.join(device.name for device in members)}"
               for path, members in groups.items()]
    listing.append(f"* left out on the flat netlist: {' '.join(left_out) if left_out else 'nothing'}")
    return "\n".join(kept[:1] + ["* device groups of the flat netlist"] + listing + kept[1:]) + "\n"


def probe_includes(deck, netlist, source="netlist"):
    """Include lines for the project's cells that the deck places itself, its resistor probes, which a flat
    netlist does not define: the schematic netlists of those cells."""
    defined = set(subckts(logical_lines(netlist)))
    includes = []
    for line in logical_lines(deck.split("\n.control", 1)[0]):
        words = line.split()
        if not words or words[0][0].upper() != "X":
            continue
        cell = [word for word in words[1:] if "=" not in word][-1]
        if cell == BLOCK or cell in defined:
            continue
        path = Path(CELL_NETLISTS) / f"{cell}.spice"
        if not path.is_file():
            raise PredictionError(f"{source} does not define {cell}, which {words[0]} of the operating-point deck "
                                  f"places, and {path} is missing")
        includes.append(f'.include "{path.resolve()}"')
    return includes


def op_deck(deck, netlist, source="netlist"):
    """The operating-point deck for a netlist of track_hold: as written where the devices keep their schematic
    names, or read by device groups where the subcircuit is flat."""
    devices, nets = block_devices(netlist, source)
    if devices is None:
        return deck
    lines = flat_deck(deck, find_groups(devices, nets, source), nets).splitlines()
    if lines.count(".include run.inc") != 1:
        raise PredictionError(f"{sizing.OP_DECK.name} has {lines.count('.include run.inc')} lines "
                              f"'.include run.inc', one expected")
    place = lines.index(".include run.inc") + 1
    lines[place:place] = probe_includes(deck, netlist, source)
    return "\n".join(lines) + "\n"


# runs

def simulate_op(folder, header, netlist):
    work = sizing.fresh(folder / "op")
    deck = op_deck(sizing.OP_DECK.read_text(), Path(netlist).read_text(), str(netlist))
    (work / sizing.OP_DECK.name).write_text(deck)
    (work / "run.inc").write_text(f'.include "{header}"\n.include "{netlist}"\n')
    return sizing.run_ngspice(work, sizing.OP_DECK.name)


def simulate_deck(deck, folder, header, netlist):
    work = sizing.fresh(folder / "prediction")
    body = bench_body(Path(deck).read_text(), Path(header).read_text())
    (work / "prediction.sp").write_text(
        f'* prediction bench {Path(deck).name}\n.include "{header}"\n.include "{netlist}"\n{body}\n.end\n')
    return sizing.run_ngspice(work, "prediction.sp")


def run(deck, folder, header, netlist, figures):
    """Both runs of one corner. The figures fill in as they come, so a failure still shows what was read."""
    op_log = simulate_op(folder, header, netlist)
    sizes = sizing.size_corner(sizing.read_points(op_log), sizing.drawn_values(), str(op_log), body=True)
    predicted = predicted_figures(sizes)
    figures.update(predicted)

    deck_log = simulate_deck(deck, folder, header, netlist)
    simulated = read_figures(deck_log, DECK_FIGURES)
    figures.update(simulated)
    figures.update(ratios(predicted, simulated))
    return figures


def main(argv):
    deck = argv[1] if len(argv) > 1 else "build/benches/tb_th_prediction.spice"
    figures = {}
    try:
        unset = [name for name in ENVIRONMENT if not os.environ.get(name)]
        if unset:
            raise PredictionError(f"{', '.join(unset)} not set")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        run(deck, folder, header, netlist, figures)
    except (PredictionError, sizing.SizingError, ProbeError, OSError) as error:
        for name, value in figures.items():
            print(f"{name} = {value:.10g}")
        print(f"prediction: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
