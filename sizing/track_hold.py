import argparse
import concurrent.futures
import datetime
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "src"))

from ortho_track import substitute  # noqa: E402
from ortho_track.corners import read_corners  # noqa: E402

OP_DECK = HERE / "th_op.spice"
START_DECK = HERE / "th_start.spice"
NETLIST = ROOT / "build" / "xschem" / "track_hold.spice"
LOOP_DECK = ROOT / "build" / "benches" / "tb_th_loop.spice"
TABLE = ROOT / "layout" / "primitives.toml"

R1_CELL = "res_w1_l10p1_s3"
R2_CELL = "res_w1_l28p9_s20"
DEGENERATION_CELL = "res_w1_l10p1_s3"
RC_CELL = "res_w1_l11p9_s3"
RZOC_CELL = "res_w1_l12p5_s8"
CC_CELL = "cap_u9p2_abba_baab"
CCOC_CELL = "cap_u12p9_ab_ba"

BATTERY = 13.5e-3
C2 = 4.5e-12
OUTPUT_UNITS = 5
TARGET_MHZ = 21.5
CC_TOLERANCE = 0.10
FAULT_LIMIT_MHZ = 20.0
# the fixed share of the first-stage load (the loads at pb) must stay below this fraction of what M1 and M3 can
# pull from A or B: with the outputs low at power-up M2 is cut off, and a fixed load above that pull-down latches
# the block with its outputs at vss (design review R27)
SHARE_LIMIT = 0.9
SHARE_NAMES = ["hold_ids_xmla", "hold_ids_xmlb", "hold_ids_xmt1p", "hold_ids_xmt1n", "hold_ids_xmt3"]
# the same limit holds in hold with voc_p and voc_n at vss, where M3 is cut off: the whole load, the auxiliary
# CMFB's share included, against what M1 and M2 sink, or the block keeps its offset uncompensated
START_SIDES = [(("start_ids_xmla", "start_ids_xmlca"), ("start_ids_xm1p", "start_ids_xm2n", "start_ids_xm3n")),
               (("start_ids_xmlb", "start_ids_xmlcb"), ("start_ids_xm1n", "start_ids_xm2p", "start_ids_xm3p"))]

NAME_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
END_MARK = "op_done"


class SizingError(ValueError):
    pass


CORNERS = read_corners(ROOT / "signoff" / "track_hold.limits.toml")


# parsing

def parse_points(text, source="points"):
    """Every 'name = number' line of an ngspice log, as a dict."""
    points = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = NAME_VALUE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if " " in value or not value:
            raise SizingError(f"{source}:{number}: '{line.strip()}' holds no single number")
        try:
            points[name] = float(value)
        except ValueError:
            raise SizingError(f"{source}:{number}: '{value}' is not a number") from None
        if not math.isfinite(points[name]):
            raise SizingError(f"{source}:{number}: {name} is {value}")
    return points


def read_points(path, end_mark=END_MARK):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no operating-point file")
    points = parse_points(path.read_text(errors="replace"), str(path))
    if end_mark and points.get(end_mark) != 1:
        raise SizingError(f"{path}: no '{end_mark} = 1' line, the run did not finish")
    return points


def need(points, *names, source="points"):
    missing = [name for name in names if name not in points]
    if missing:
        raise SizingError(f"{source}: no value for {', '.join(missing)}")
    return [points[name] for name in names]


# formulas

def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{what} is {value!r}, it must be a positive number")
    return float(value)


def closed_loop_gain(r1, r2):
    return 1 + positive(r2, "R2") / positive(r1, "R1")


def not_negative(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise SizingError(f"{what} is {value!r}, it must be a number of at least 0")
    return float(value)


def degenerated_gm(gm_p, gm_n, resistance, gmb_p=0.0, gmb_n=0.0):
    """Differential Gm of a pair with a resistor between the sources of its two tails."""
    # the bulk sits at vss while each source moves with the signal, so gmb adds to the source conductance
    source_p = positive(gm_p, "gm") + not_negative(gmb_p, "gmb")
    source_n = positive(gm_n, "gm") + not_negative(gmb_n, "gmb")
    resistance = positive(resistance, "degeneration resistor")
    return (gm_p / source_p + gm_n / source_n) / (resistance + 1 / source_p + 1 / source_n)


def pair_gm(gm_p, gm_n):
    return 2 / (1 / positive(gm_p, "gm") + 1 / positive(gm_n, "gm"))


def chord_gm(current, voltage):
    """Differential current over differential input of a pair at its operating point."""
    if not isinstance(voltage, (int, float)) or not math.isfinite(voltage) or voltage == 0:
        raise SizingError(f"pair input of {voltage!r} V gives no chord gm")
    return positive(current / voltage, "chord gm")


def nulling_resistor(load, cc, gm6):
    return (1 + positive(load, "C2") / positive(cc, "Cc")) / positive(gm6, "gm6")


def stored_offset(g_oc, gm1, gm2, gm3, v1=BATTERY, v2=BATTERY, v3=BATTERY):
    # the batteries sit at the gates that drain into A, which voc_p follows, so the stored voc_p - voc_n is positive
    positive(g_oc, "G_oc")
    return g_oc * (v3 + (positive(gm1, "gm1") * v1 + positive(gm2, "gm2") * v2) / positive(gm3, "gm3"))


def injected_offset(gm1, gm2, gm3, v1=BATTERY, v2=BATTERY, v3=BATTERY):
    return (positive(gm1, "gm1") * v1 + gm2 * v2 + positive(gm3, "gm3") * v3) / positive(gm2, "gm2")


def attenuation(a_aux, g_oc):
    return 1 / (1 + positive(a_aux, "A_aux") / positive(g_oc, "G_oc"))


def capacitance_for(cc, probed_hz, target_hz):
    """Cc that moves the probed crossover to the target, with crossover taken as 1/Cc."""
    return positive(cc, "Cc") * positive(probed_hz, "probed crossover") / positive(target_hz, "target crossover")


def within(value, reference, fraction):
    return abs(value / positive(reference, "reference") - 1) <= fraction


def fault_caught(halved_mhz, limit_mhz=FAULT_LIMIT_MHZ):
    return positive(halved_mhz, "crossover with W halved") < limit_mhz


# drawn values

def drawn_values(table=TABLE):
    sys.path.insert(0, str(ROOT / "src"))
    from ortho_track.build import read_table
    from ortho_track.kit import load_kit
    from ortho_track.primitives.capacitors import drawn_capacitance
    from ortho_track.primitives.resistors import drawn_resistance

    kit = load_kit("ihp-sg13g2")
    cells = {entry["name"]: entry for entry in read_table(table)}

    def resistor(name):
        if name not in cells:
            raise SizingError(f"{table}: no cell {name}")
        entry = cells[name]
        return drawn_resistance(kit, entry["w"], entry["length"], entry["count"])

    def capacitor(name):
        if name not in cells:
            raise SizingError(f"{table}: no cell {name}")
        entry = cells[name]
        values = drawn_capacitance(kit, entry["unit"], entry["assignment"], entry["capacitors"])
        if not math.isclose(values["A"], values["B"], rel_tol=1e-9):
            raise SizingError(f"{name}: its two capacitors differ")
        return values["A"]

    return {"r1": resistor(R1_CELL), "r2": resistor(R2_CELL), "rdeg": resistor(DEGENERATION_CELL),
            "rc": resistor(RC_CELL), "rzoc": resistor(RZOC_CELL), "cc": capacitor(CC_CELL), "ccoc": capacitor(CCOC_CELL)}


# sizing of one corner

OP_NAMES = ["hold_gm_xm1p", "hold_gm_xm1n", "hold_gm_xm2p", "hold_gm_xm2n", "hold_gm_xm3p", "hold_gm_xm3n",
            "hold_ids_xm1p", "hold_ids_xm1n", "hold_ids_xm2p", "hold_ids_xm2n", "hold_ids_xm3p", "hold_ids_xm3n",
            "hold_ids_xmca", "hold_gm_xoap_xmp", "hold_gm_xoan_xmp", "hold_ids_xoap_xmp", "hold_ids_xoan_xmp",
            "track_gm_xo1p_xmp", "track_gm_xo1n_xmp", "track_ids_xo1p_xmp", "track_ids_xo1n_xmp",
            "hold_voc_diff", "hold_m3_vin", "hold_supply", "track_supply", "rdeg_model", "aux_gain", "first_gain"]
BODY_NAMES = ["hold_gmb_xm1p", "hold_gmb_xm1n", "hold_gmb_xm2p", "hold_gmb_xm2n"]


def size_corner(points, drawn, source="points", body=None):
    """Figures of one corner. With body None the prediction takes gmb whenever the points hold it."""
    need(points, *OP_NAMES, source=source)
    p = points
    if body is None:
        body = any(name in p for name in BODY_NAMES)
    if body:
        need(p, *BODY_NAMES, source=source)
    g_oc = closed_loop_gain(drawn["r1"], drawn["r2"])
    gm1 = degenerated_gm(p["hold_gm_xm1p"], p["hold_gm_xm1n"], drawn["rdeg"])
    gm2 = degenerated_gm(p["hold_gm_xm2p"], p["hold_gm_xm2n"], drawn["rdeg"])
    gm3 = pair_gm(p["hold_gm_xm3p"], p["hold_gm_xm3n"])
    # the stored offset is a large signal for M3, so its chord Gm is given beside the tangent gm
    gm3_chord = chord_gm(p["hold_ids_xm3p"] - p["hold_ids_xm3n"], p["hold_m3_vin"])
    gm6 = OUTPUT_UNITS * pair_gm(p["track_gm_xo1p_xmp"], p["track_gm_xo1n_xmp"])
    gm6_aux = pair_gm(p["hold_gm_xoap_xmp"], p["hold_gm_xoan_xmp"])
    a_aux = positive(p["aux_gain"], "aux_gain")
    figures = {
        "g_oc": g_oc, "gm1": gm1, "gm2": gm2, "gm3": gm3, "gm3_chord": gm3_chord,
        "gm1_model": degenerated_gm(p["hold_gm_xm1p"], p["hold_gm_xm1n"], p["rdeg_model"]),
        "rdeg_model": p["rdeg_model"],
        "gm6": gm6, "gm6_aux": gm6_aux,
        "rc": nulling_resistor(C2, drawn["cc"], gm6),
        "rzoc": nulling_resistor(C2 / OUTPUT_UNITS, drawn["ccoc"], gm6_aux),
        "i_m1": (abs(p["hold_ids_xm1p"]) + abs(p["hold_ids_xm1n"])) / 2,
        "i_m2": (abs(p["hold_ids_xm2p"]) + abs(p["hold_ids_xm2n"])) / 2,
        "i_m3": abs(p["hold_ids_xm3p"]) + abs(p["hold_ids_xm3n"]),
        "i_cascode": abs(p["hold_ids_xmca"]),
        "i_main": OUTPUT_UNITS * (abs(p["track_ids_xo1p_xmp"]) + abs(p["track_ids_xo1n_xmp"])) / 2,
        "i_aux": (abs(p["hold_ids_xoap_xmp"]) + abs(p["hold_ids_xoan_xmp"])) / 2,
        "supply_hold": p["hold_supply"], "supply_track": p["track_supply"],
        "a_aux": a_aux, "first_gain": p["first_gain"], "t_aux": a_aux / g_oc,
        "attenuation": attenuation(a_aux, g_oc),
        "voc_plain": stored_offset(g_oc, gm1, gm2, gm3),
        "voc_chord": stored_offset(g_oc, gm1, gm2, gm3_chord),
        "voc_simulated": p["hold_voc_diff"],
        "injected_plain": injected_offset(gm1, gm2, gm3),
        "body": body,
    }

    # the prediction at the corner takes gmb and the resistor of the corner, as the simulation does
    if body:
        figures["eta1"] = (p["hold_gmb_xm1p"] + p["hold_gmb_xm1n"]) / (p["hold_gm_xm1p"] + p["hold_gm_xm1n"])
        figures["gm1_body_drawn"] = degenerated_gm(p["hold_gm_xm1p"], p["hold_gm_xm1n"], drawn["rdeg"],
                                                   p["hold_gmb_xm1p"], p["hold_gmb_xm1n"])
        figures["gm2_body_drawn"] = degenerated_gm(p["hold_gm_xm2p"], p["hold_gm_xm2n"], drawn["rdeg"],
                                                   p["hold_gmb_xm2p"], p["hold_gmb_xm2n"])
        figures["voc_body_drawn"] = stored_offset(g_oc, figures["gm1_body_drawn"], figures["gm2_body_drawn"], gm3)
        gm1 = figures["gm1_body"] = degenerated_gm(p["hold_gm_xm1p"], p["hold_gm_xm1n"], p["rdeg_model"],
                                                   p["hold_gmb_xm1p"], p["hold_gmb_xm1n"])
        gm2 = figures["gm2_body"] = degenerated_gm(p["hold_gm_xm2p"], p["hold_gm_xm2n"], p["rdeg_model"],
                                                   p["hold_gmb_xm2p"], p["hold_gmb_xm2n"])
    figures["voc_predicted"] = stored_offset(g_oc, gm1, gm2, gm3)
    figures["voc_ratio"] = figures["voc_predicted"] / positive(p["hold_voc_diff"], "hold_voc_diff")
    figures["voc_plain_ratio"] = figures["voc_plain"] / p["hold_voc_diff"]
    figures["injected"] = injected_offset(gm1, gm2, gm3)
    return figures


def load_share(points, source="points"):
    """The fixed load current of each side over the pull-down of M1 and M3 on that side (the tail of M1 and half
    the tail of M3), the larger of the two sides."""
    need(points, *SHARE_NAMES, source=source)
    p = points
    m3 = positive(abs(p["hold_ids_xmt3"]), "hold_ids_xmt3") / 2
    shares = [abs(p[fixed]) / (positive(abs(p[tail]), tail) + m3)
              for fixed, tail in (("hold_ids_xmla", "hold_ids_xmt1p"), ("hold_ids_xmlb", "hold_ids_xmt1n"))]
    return max(shares)


def startup_share(points, source="points"):
    """The whole load current of each side over what M1, M2 and M3 sink from it, with voc_p and voc_n held at vss
    and A and B at their hold values, the larger of the two sides."""
    need(points, *(name for side in START_SIDES for group in side for name in group), source=source)
    shares = []
    for loads, pulls in START_SIDES:
        sink = sum(abs(points[name]) for name in pulls)
        shares.append(sum(abs(points[name]) for name in loads) / positive(sink, "+".join(pulls)))
    return max(shares)


def share_fits(share, limit=SHARE_LIMIT):
    if not math.isfinite(share) or share < 0:
        raise SizingError(f"load share {share} is not a non-negative number")
    return share <= limit


# decks

def corner_deck(text, corner):
    """The loop bench at a corner: the three .lib lines and the .param line swapped, .temp added."""
    swaps = [
        (r"^\.lib cornerMOShv\.lib \S+$", f".lib cornerMOShv.lib {corner.mos}"),
        (r"^\.lib cornerRES\.lib \S+$", f".lib cornerRES.lib {corner.res}"),
        (r"^\.lib cornerCAP\.lib \S+$", f".lib cornerCAP.lib {corner.cap}"),
        (r"^\.param vdd=\S+ ibias=\S+$", f".param vdd={corner.vdd:g} ibias={corner.ibias:g}\n.temp {corner.temp:g}"),
    ]
    for pattern, line in swaps:
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        if count != 1:
            raise SizingError(f"the loop deck has {count} lines like '{pattern}', one expected")
    return text


def halve_main_pairs(text):
    try:
        return substitute.halve_main_pairs(text)
    except substitute.SubstituteError as error:
        raise SizingError(str(error)) from error


def op_include(corner, netlist=NETLIST):
    return (f".lib cornerMOShv.lib {corner.mos}\n.lib cornerRES.lib {corner.res}\n.lib cornerCAP.lib {corner.cap}\n"
            f".temp {corner.temp:g}\n.param vdd={corner.vdd:g} ibias={corner.ibias:g}\n.include {netlist}\n")


def run_ngspice(work, deck_name, log_name="ngspice.log"):
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    with open(work / log_name, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=work, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SizingError(f"{work}: ngspice ended with {result.returncode}")
    return work / log_name


def fresh(folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def simulate_op(out, corner):
    work = fresh(out / f"op_{corner.name}")
    (work / "run.inc").write_text(op_include(corner))
    for deck in (OP_DECK, START_DECK):
        shutil.copy(deck, work / deck.name)
    run_ngspice(work, START_DECK.name, "start.log")
    return run_ngspice(work, OP_DECK.name)


def simulate_loop(out, corner, halved=False):
    work = fresh(out / f"loop_{corner.name}{'_half' if halved else ''}")
    text = corner_deck(LOOP_DECK.read_text(), corner)
    if halved:
        text = halve_main_pairs(text)
    (work / "tb_th_loop.spice").write_text(text)
    return run_ngspice(work, "tb_th_loop.spice")


def read_loop(path):
    points = read_points(path, end_mark=None)
    need(points, "unity_gain_mhz", "phase_margin_deg", "dc_gain_db", source=str(path))
    return points


# report

def mega(value):
    return f"{value / 1e6:.2f}"


def table_rows(sizes, loops, drawn):
    def row(item, key, scale, digits, note=""):
        return [item] + [f"{sizes[c.name][key] * scale:.{digits}f}" for c in CORNERS] + [note]

    loop_cells = [[], [], []]
    for corner in CORNERS:
        loop = loops.get(corner.name)
        loop_cells[0].append(f"{loop['unity_gain_mhz']:.2f}" if loop else "not run")
        loop_cells[1].append(f"{loop['phase_margin_deg']:.1f}" if loop else "not run")
        loop_cells[2].append(f"{loop['dc_gain_db']:.1f}" if loop else "not run")

    body = all(sizes[c.name]["body"] for c in CORNERS)
    body_gm = [
        row("gmb/gm of M1", "eta1", 1, 3, "hold state"),
        row("Gm of M1 with gmb, drawn resistor (uS)", "gm1_body_drawn", 1e6, 1, ""),
        row("Gm of M1 with gmb, model resistor (uS)", "gm1_body", 1e6, 1, "used by the prediction"),
    ] if body else []
    body_voc = [row("same, with gmb of M1 and M2 (V)", "voc_body_drawn", 1, 3, "drawn resistor")] if body else []
    plain_ratio = [row("first-order formula over hold op", "voc_plain_ratio", 1, 3, "")] if body else []

    return [
        row("G_oc = 1 + R2/R1", "g_oc", 1, 3, f"drawn R1 {drawn['r1']:.0f} ohm, R2 {drawn['r2'] / 1e3:.2f} kohm"),
        row("Gm of M1, degenerated (uS)", "gm1", 1e6, 1, f"hold state, drawn resistor {drawn['rdeg']:.0f} ohm"),
        row("Gm of M2, degenerated (uS)", "gm2", 1e6, 1, "hold state, drawn resistor"),
        row("Gm of M1 with the model resistor (uS)", "gm1_model", 1e6, 1, "resistor cell at the corner"),
        row("degeneration resistor, model (ohm)", "rdeg_model", 1, 0, ""),
    ] + body_gm + [
        row("gm of M3 (uS)", "gm3", 1e6, 1, "plain pair, hold state"),
        row("chord Gm of M3 (uS)", "gm3_chord", 1e6, 1, "current over input of the pair in hold"),
        row("gm6, main output stage (mS)", "gm6", 1e3, 3, f"{OUTPUT_UNITS} units a side, track state"),
        row("gm6, auxiliary output stage (uS)", "gm6_aux", 1e6, 1, "one unit a side, hold state"),
        row("Rc = (1 + C2/Cc)/gm6 (kohm)", "rc", 1e-3, 2,
            f"C2 {C2 * 1e12:.1f} pF, drawn Cc {drawn['cc'] * 1e15:.1f} fF, drawn Rc {drawn['rc'] / 1e3:.2f} kohm"),
        row("R_zoc = (1 + C2/5/C_coc)/gm6 aux (kohm)", "rzoc", 1e-3, 2,
            f"drawn C_coc {drawn['ccoc'] * 1e15:.1f} fF, drawn R_zoc {drawn['rzoc'] / 1e3:.2f} kohm"),
        row("M1, per device (uA)", "i_m1", 1e6, 1, "mean of the two sides"),
        row("M2, per device (uA)", "i_m2", 1e6, 1, "mean of the two sides"),
        row("M3 tail (uA)", "i_m3", 1e6, 1, ""),
        row("first-stage cascode, per side (uA)", "i_cascode", 1e6, 1, ""),
        row("main output stage, per side (uA)", "i_main", 1e6, 1, "track state"),
        row("auxiliary output stage, per side (uA)", "i_aux", 1e6, 1, "hold state"),
        row("supply in hold (uA)", "supply_hold", 1e6, 1, "with the 10 uA reference"),
        row("supply in track (uA)", "supply_track", 1e6, 1, "with the 10 uA reference"),
        row("first-stage gain to A, B", "first_gain", 1, 0, "ac at 1 Hz, hold state"),
        row("A_aux", "a_aux", 1, 0, "ac at 1 Hz, hold state"),
        row("T_aux = A_aux/G_oc", "t_aux", 1, 0, ""),
        row("attenuation 1/(1 + T_aux) (ppm)", "attenuation", 1e6, 0, ""),
        row("injected offset at the input (mV)", "injected", 1e3, 2, "13.5 mV a battery"),
        row("stored voc_p - voc_n, first-order formula (V)", "voc_plain", 1, 3, "no gmb, drawn resistor"),
        row("same, with the chord Gm of M3 (V)", "voc_chord", 1, 3, ""),
    ] + body_voc + [
        row("stored voc_p - voc_n, predicted (V)", "voc_predicted", 1, 3,
            "gmb and the model resistor" if body else "first-order formula"),
        row("stored voc_p - voc_n, hold op (V)", "voc_simulated", 1, 3, ""),
    ] + plain_ratio + [
        row("predicted over hold op", "voc_ratio", 1, 3, "tangent gm of M3"),
        ["probed crossover (MHz)"] + loop_cells[0] + ["loop bench"],
        ["phase margin (deg)"] + loop_cells[1] + ["loop bench"],
        ["loop dc gain (dB)"] + loop_cells[2] + ["loop bench"],
    ]


HEADER = ["item", "tt", "slow", "fast", "note"]


def text_table(rows):
    widths = [max(len(str(row[k])) for row in [HEADER] + rows) for k in range(len(HEADER))]
    return "\n".join("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
                     for row in [HEADER] + rows)


def rst_table(rows, note, checks):
    lines = [f".. written by sizing/track_hold.py on {note}", "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [HEADER] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    lines.append("")
    lines.extend(checks)
    return "\n".join(lines) + "\n"


def check_lines(drawn, slow, halved):
    needed = capacitance_for(drawn["cc"], slow * 1e6, TARGET_MHZ * 1e6)
    inside = within(drawn["cc"], needed, CC_TOLERANCE)
    caught = fault_caught(halved)
    return [
        f"The loop bench reads {slow:.2f} MHz at slow. With the crossover taken as 1/Cc, "
        f"{TARGET_MHZ:g} MHz needs Cc = {needed * 1e15:.1f} fF, and the drawn {drawn['cc'] * 1e15:.1f} fF is "
        f"{(drawn['cc'] / needed - 1) * 100:+.1f} % from it, {'within' if inside else 'outside'} "
        f"{CC_TOLERANCE * 100:.0f} %.",
        "",
        f"With W of M1 and M2 halved the loop bench reads {halved:.2f} MHz at slow, "
        f"{'below' if caught else 'not below'} {FAULT_LIMIT_MHZ:g} MHz, "
        f"so the input-pair fault is {'caught' if caught else 'missed'} on the schematic.",
    ], caught


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizing targets of the track-and-hold from the kit's operating points")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--reuse", action="store_true", help="read the logs of an earlier run")
    parser.add_argument("--rst", type=Path, help="write the table as RST")
    arguments = parser.parse_args(argv)
    command = " ".join(shlex.quote(part) for part in ["python3", "sizing/track_hold.py"] + list(argv or sys.argv[1:]))

    out = arguments.out
    out.mkdir(parents=True, exist_ok=True)
    if not arguments.reuse:
        if "PDK_ROOT" not in os.environ:
            raise SystemExit("PDK_ROOT is not set")
        for path in (NETLIST, LOOP_DECK):
            if not path.is_file():
                raise SystemExit(f"{path} is missing, run make netlists benches")

    runs = [("op", corner, False) for corner in CORNERS]
    runs += [("loop", corner, False) for corner in CORNERS]
    runs.append(("loop", CORNERS[1], True))

    def log_of(kind, corner, halved):
        return out / f"{kind}_{corner.name}{'_half' if halved else ''}" / "ngspice.log"

    errors = []
    if not arguments.reuse:
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(arguments.jobs, 3))) as pool:
            futures = {pool.submit(simulate_op if kind == "op" else simulate_loop, out, corner,
                                   *([halved] if kind == "loop" else [])): (kind, corner.name, halved)
                       for kind, corner, halved in runs}
            for future, key in futures.items():
                try:
                    future.result()
                except SizingError as error:
                    errors.append(str(error))

    drawn = drawn_values()
    sizes, loops, halved_mhz, shares, starts = {}, {}, None, {}, {}
    for kind, corner, halved in runs:
        path = log_of(kind, corner, halved)
        try:
            if kind == "op":
                points = read_points(path)
                sizes[corner.name] = size_corner(points, drawn, str(path))
                shares[corner.name] = load_share(points, str(path))
                start = path.parent / "start.log"
                starts[corner.name] = startup_share(read_points(start), str(start))
            elif halved:
                halved_mhz = read_loop(path)["unity_gain_mhz"]
            else:
                loops[corner.name] = read_loop(path)
        except SizingError as error:
            errors.append(str(error))

    if errors or len(sizes) != len(CORNERS) or "slow" not in loops or halved_mhz is None:
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        print("error: a run gave no figures, so no table is written", file=sys.stderr)
        return 1

    rows = table_rows(sizes, loops, drawn)
    checks, caught = check_lines(drawn, loops["slow"]["unity_gain_mhz"], halved_mhz)
    fits = {name: share_fits(share) for name, share in shares.items()}
    checks += ["", "The fixed load (the loads at pb) carries " + ", ".join(
        f"{shares[corner.name]:.3f} at {corner.name}" for corner in CORNERS) +
        f" of the pull-down of M1 and M3 on its side, the larger side at each corner; the limit is {SHARE_LIMIT:g}, "
        + ("met at every corner." if all(fits.values()) else
           "missed at " + ", ".join(name for name, fit in fits.items() if not fit) + ".")]
    starting = {name: share_fits(share) for name, share in starts.items()}
    checks += ["", "With voc_p and voc_n held at vss in hold, where M3 is off, the whole load of a side carries " +
               ", ".join(f"{starts[corner.name]:.3f} at {corner.name}" for corner in CORNERS) +
               f" of what M1 and M2 sink from it, the larger side at each corner; the limit is {SHARE_LIMIT:g}, " +
               ("met at every corner." if all(starting.values()) else
                "missed at " + ", ".join(name for name, fit in starting.items() if not fit) + ".")]
    print(text_table(rows))
    print()
    print("\n".join(line for line in checks if line))
    if arguments.rst:
        note = f"{datetime.date.today().isoformat()} by '{command}', {len(runs)} ngspice runs"
        arguments.rst.write_text(rst_table(rows, note, checks))
    return 0 if caught and all(fits.values()) and all(starting.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
