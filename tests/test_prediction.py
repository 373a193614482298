import os
import re
from pathlib import Path

import pytest

from ortho_track.substitute import logical_lines, subckts
from scripts import load_script

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "prediction"

prediction = load_script(ROOT / "benches" / "prediction.py", "prediction_bench")
sizing = prediction.sizing

PredictionError = prediction.PredictionError
DRAWN = {"r1": 8e3, "r2": 150e3, "rdeg": 7995, "rc": 9.4e3, "rzoc": 26e3, "cc": 668e-15, "ccoc": 503e-15}
V = 13.5e-3


def variant(tmp_path, name, pattern, replacement, times=1):
    text, count = re.subn(pattern, replacement, (CASES / name).read_text(), flags=re.MULTILINE)
    assert count == times
    path = tmp_path / name
    path.write_text(text)
    return path


# degenerated pair with the body effect

def test_degenerated_gm_with_gmb_by_hand():
    # gm 335 uS and gmb 75 uS a device: 2 (335/410) / (7995 + 2/410 uS) = 1.634146 / 12873.05 ohm
    assert sizing.degenerated_gm(335e-6, 335e-6, 7995, 75e-6, 75e-6) == pytest.approx(126.943e-6, rel=1e-5)
    assert sizing.degenerated_gm(335e-6, 335e-6, 7995, 75e-6, 75e-6) == pytest.approx(
        2 / (2 / 335e-6 + (1 + 75 / 335) * 7995), rel=1e-12)
    assert sizing.degenerated_gm(335e-6, 335e-6, 7995, 0, 0) == sizing.degenerated_gm(335e-6, 335e-6, 7995)
    for gmb in [-1e-6, float("nan"), None]:
        with pytest.raises(sizing.SizingError):
            sizing.degenerated_gm(335e-6, 335e-6, 7995, gmb, 75e-6)


def test_corner_prediction_takes_gmb_and_the_model_resistor():
    points = sizing.read_points(CASES / "op_tt.txt")
    figures = sizing.size_corner(points, DRAWN, body=True)
    source_p, source_n = 3.3911427089e-04 + 7.5694421305e-05, 3.3054220159e-04 + 7.3940484249e-05
    gm1 = (3.3911427089e-04 / source_p + 3.3054220159e-04 / source_n) / (7995.3497693 + 1 / source_p + 1 / source_n)
    gm3 = 2 / (1 / 1.9016208199e-04 + 1 / 1.5413525334e-04)
    assert figures["gm1_body"] == pytest.approx(gm1, rel=1e-9)
    assert figures["gm1_body"] == pytest.approx(126.93e-6, rel=1e-4)
    assert figures["voc_predicted"] == pytest.approx(19.75 * V * (1 + (gm1 + figures["gm2_body"]) / gm3), rel=1e-9)
    assert figures["voc_ratio"] == pytest.approx(figures["voc_predicted"] / 0.65898075051, rel=1e-12)
    assert figures["voc_plain"] > figures["voc_predicted"]


def test_gmb_missing_from_the_operating_point_fails(tmp_path):
    path = variant(tmp_path, "op_tt.txt", r"^hold_gmb_xm2n = .*\n", "")
    points = sizing.read_points(path)
    for body in (True, None):
        with pytest.raises(sizing.SizingError, match="hold_gmb_xm2n"):
            sizing.size_corner(points, DRAWN, body=body)
    assert sizing.size_corner(points, DRAWN, body=False)["voc_predicted"] > 0.7


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^hold_gmb_xm1p = .*$", "hold_gmb_xm1p = 7.5694O21305e-05", "not a number"),
    (r"^hold_gmb_xm1p = .*$", "hold_gmb_xm1p = nan", "nan"),
    (r"^op_done = 1\n", "", "did not finish"),
])
def test_bad_operating_point_log_fails(tmp_path, pattern, replacement, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_points(variant(tmp_path, "op_tt.txt", pattern, replacement))


# prediction log

def test_deck_log_reads():
    figures = prediction.read_figures(CASES / "deck_tt.txt", prediction.DECK_FIGURES)
    assert figures["stored_voc_mv"] == pytest.approx(659.0185)
    assert figures["attenuation_ppm"] == pytest.approx(2465.0102246)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^attenuation_ppm = .*$", "prediction: the residuals moved by more than 5 %", "no value for attenuation_ppm"),
    (r"^injected_mv = .*$", "injected_mv = 4.53O8142735e+01", "not a number"),
    (r"^attenuation_ppm = .*$", "attenuation_ppm = nan", "nan"),
    (r"^stored_voc_mv = .*$", "stored_voc_mv = 659.0\nstored_voc_mv = 659.1", "printed 2 times"),
])
def test_bad_deck_log_fails(tmp_path, pattern, replacement, message):
    with pytest.raises(PredictionError, match=message):
        prediction.read_figures(variant(tmp_path, "deck_tt.txt", pattern, replacement), prediction.DECK_FIGURES)


def test_missing_logs_fail(tmp_path):
    with pytest.raises(PredictionError, match="no log"):
        prediction.read_figures(tmp_path / "absent.txt", prediction.DECK_FIGURES)
    with pytest.raises(sizing.SizingError, match="no operating-point file"):
        sizing.read_points(tmp_path / "absent.txt")


# ratios

PREDICTED = {"predicted_voc_mv": 676.0, "predicted_voc_plain_mv": 715.0, "hold_voc_mv": 650.0,
             "predicted_attenuation_ppm": 2500.0, "predicted_injected_mv": 45.0}


def test_ratios_by_hand():
    simulated = {"stored_voc_mv": 660.0, "stored_voc_zero_mv": 10.0, "attenuation_ppm": 2000.0, "injected_mv": 50.0}
    ratios = prediction.ratios(PREDICTED, simulated)
    assert ratios["stored_voc_difference_mv"] == pytest.approx(650.0)
    assert ratios["voc_ratio"] == pytest.approx(1.04, rel=1e-12)
    assert ratios["voc_plain_ratio"] == pytest.approx(1.1, rel=1e-12)
    assert ratios["hold_voc_ratio"] == pytest.approx(1.04, rel=1e-12)
    assert ratios["attenuation_ratio"] == pytest.approx(1.25, rel=1e-12)
    assert ratios["injected_ratio"] == pytest.approx(0.9, rel=1e-12)


def test_stored_voc_of_the_opposite_sign_gives_a_negative_ratio():
    simulated = {"stored_voc_mv": -640.0, "stored_voc_zero_mv": 10.0, "attenuation_ppm": -2000.0, "injected_mv": 50.0}
    ratios = prediction.ratios(PREDICTED, simulated)
    assert ratios["voc_ratio"] == pytest.approx(-1.04, rel=1e-12)
    assert ratios["attenuation_ratio"] == pytest.approx(-1.25, rel=1e-12)


def test_no_stored_voc_gives_no_ratio():
    simulated = {"stored_voc_mv": 10.0, "stored_voc_zero_mv": 10.0, "attenuation_ppm": 2000.0, "injected_mv": 50.0}
    with pytest.raises(PredictionError, match="voc_ratio"):
        prediction.ratios(PREDICTED, simulated)


# command line, with ngspice replaced by a script that prints a stored log

@pytest.fixture
def signoff(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text('#!/bin/sh\nif [ "$2" = th_op.spice ]; then cat "$OP_LOG"; else cat "$DECK_LOG"; fi\n'
                    'exit "${NGSPICE_CODE:-0}"\n')
    fake.chmod(0o755)
    (tmp_path / "run").mkdir()
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "cells.spice"))
    monkeypatch.setenv("OP_LOG", str(CASES / "op_tt.txt"))
    monkeypatch.setenv("DECK_LOG", str(CASES / "deck_tt.txt"))
    return tmp_path


def test_command_passes(signoff, capsys):
    assert prediction.main(["prediction.py", str(CASES / "bench.spice")]) == 0
    printed = sizing.parse_points(capsys.readouterr().out)
    assert printed["voc_ratio"] == pytest.approx(printed["predicted_voc_mv"] / (659.0185 - 0.01035524), rel=1e-9)
    assert printed["voc_ratio"] == pytest.approx(1.0078, rel=1e-3)
    assert printed["attenuation_ratio"] == pytest.approx(printed["predicted_attenuation_ppm"] / 2465.0102246, rel=1e-9)
    deck = (signoff / "run" / "prediction" / "prediction.sp").read_text()
    assert ".param vdd" not in deck and ".lib" not in deck and ".subckt" not in deck
    assert f'.include "{CASES / "header.spice"}"' in deck


def test_command_fails_when_ngspice_fails(signoff, monkeypatch, capsys):
    monkeypatch.setenv("NGSPICE_CODE", "1")
    assert prediction.main(["prediction.py", str(CASES / "bench.spice")]) == 1
    assert "ngspice ended with 1" in capsys.readouterr().err


def test_command_fails_without_the_attenuation(signoff, monkeypatch, capsys, tmp_path):
    log = variant(tmp_path, "deck_tt.txt", r"^attenuation_ppm = .*\n", "")
    monkeypatch.setenv("DECK_LOG", str(log))
    assert prediction.main(["prediction.py", str(CASES / "bench.spice")]) == 1
    out, err = capsys.readouterr()
    assert "predicted_voc_mv = " in out and "voc_ratio" not in out
    assert "attenuation_ppm" in err


def test_command_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert prediction.main(["prediction.py"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# device groups of a flat netlist

FLAT = CASES / "flat.spice"
SCHEMATIC = CASES / "track_hold_schematic.spice"
OP_DECK = sizing.OP_DECK.read_text()
PROBES = ["res_w1_l10p1_s3", "res_w1_l28p9_s20"]


@pytest.fixture(autouse=True)
def cell_netlists(tmp_path, monkeypatch):
    """Stand-ins for the schematic netlists of the probe cells, which make writes to build/xschem."""
    folder = tmp_path / "xschem"
    folder.mkdir()
    for cell in PROBES:
        (folder / f"{cell}.spice").write_text(f".subckt {cell} a b vss\n.ends\n")
    monkeypatch.setattr(prediction, "CELL_NETLISTS", folder)
    return folder


def flat_groups(text):
    devices, nets = prediction.block_devices(text)
    return {path: [device.name for device in members]
            for path, members in prediction.find_groups(devices, nets).items()}


def test_flat_groups_by_gate_and_channel():
    assert flat_groups(FLAT.read_text()) == {
        "xs1.xm1p": ["x0", "x1"], "xs1.xm1n": ["x2", "x3", "x4", "x5"],
        "xs1.xm2p": ["x7"], "xs1.xm2n": ["x8", "x9"],
        "xs1.xm3p": ["x10", "x11"], "xs1.xm3n": ["x12", "x13", "x14"],
        "xs1.xmca": ["x15", "x16"], "xoap.xmp": ["x19", "x20"], "xoan.xmp": ["x21"],
        "xo1p.xmp": [f"x{number}" for number in range(22, 32)], "xo1n.xmp": [f"x{number}" for number in range(32, 37)],
    }


def test_flat_devices_read_pieces_units_and_multipliers():
    devices, nets = prediction.block_devices(FLAT.read_text())
    by_name = {device.name: device for device in devices}
    assert by_name["x1"].gate == "offset1_b" and by_name["x1"].source == "a_12_40#"
    assert by_name["x5"].width == pytest.approx(4e-6) and by_name["x5"].line == 11
    assert by_name["x9"].width == pytest.approx(4e-6) and by_name["x9"].multiplier == 2
    assert {"g3p", "a", "voc_p", "ncas", "g6p", "mid"} <= nets
    assert "rppd" not in nets and "2.5" not in nets and "1.5f" not in nets


def test_flat_deck_sums_the_fingers_of_each_group():
    deck = prediction.op_deck(OP_DECK, FLAT.read_text())
    lines = deck.splitlines()
    assert lines[0] == OP_DECK.splitlines()[0]
    start = lines.index("let hold_gm_xm1p = @n.x1.x0.nsg13_hv_nmos[gm]")
    assert lines[start:start + 3] == ["let hold_gm_xm1p = @n.x1.x0.nsg13_hv_nmos[gm]",
                                      "let hold_gm_xm1p = hold_gm_xm1p + @n.x1.x1.nsg13_hv_nmos[gm]",
                                      "print hold_gm_xm1p"]
    assert "let hold_gmb_xm2n = hold_gmb_xm2n + @n.x1.x9.nsg13_hv_nmos[gmb]" in lines
    start = lines.index("let track_gm_xo1p_xmp = @n.x1.x22.nsg13_hv_pmos[gm]")
    assert lines[start + 9:start + 12] == ["let track_gm_xo1p_xmp = track_gm_xo1p_xmp + @n.x1.x31.nsg13_hv_pmos[gm]",
                                           "let track_gm_xo1p_xmp = track_gm_xo1p_xmp / 5", "print track_gm_xo1p_xmp"]
    assert "let hold_ids_xoan_xmp = @n.x1.x21.nsg13_hv_pmos[ids]" in lines
    assert "let hold_ids_xoan_xmp = hold_ids_xoan_xmp / 5" not in lines
    # every device value that the prediction takes is read, and no schematic name is left
    read = {line.split()[1] for line in lines if line.startswith("let ") and "@n.x1." in line}
    assert set(sizing.OP_NAMES + sizing.BODY_NAMES) - read == {
        "hold_voc_diff", "hold_m3_vin", "hold_supply", "track_supply", "rdeg_model", "aux_gain", "first_gain"}
    assert "@n.x1.xs1." not in deck and "@n.x1.xo" not in deck
    assert "rdeg_circuit" not in deck.split("* left out on the flat netlist:")[1].split("\n", 1)[1]
    assert "print hold_voc_diff hold_voc_cm hold_a_cm hold_gate_p hold_gate_n hold_supply rdeg_model r2_model " \
           "hold_divider hold_m3_vin" in lines
    assert "print hold_gm_xmcb" not in lines and "echo op_done = 1" in lines


def test_flat_deck_takes_the_probe_cells_from_their_schematics(cell_netlists):
    lines = prediction.op_deck(OP_DECK, FLAT.read_text()).splitlines()
    start = lines.index(".include run.inc")
    assert lines[start + 1:start + 3] == [f'.include "{cell_netlists / cell}.spice"' for cell in PROBES]
    text = FLAT.read_text() + "".join(f".subckt {cell} a b vss\n.ends\n" for cell in PROBES[1:])
    includes = [line for line in prediction.op_deck(OP_DECK, text).splitlines() if line.startswith(".include")]
    assert includes == [".include run.inc", f'.include "{cell_netlists / PROBES[0]}.spice"']


def test_flat_deck_without_a_probe_cell_fails(cell_netlists):
    (cell_netlists / f"{PROBES[1]}.spice").unlink()
    with pytest.raises(PredictionError, match=f"does not define {PROBES[1]}, which xprobe2 .* is missing"):
        prediction.op_deck(OP_DECK, FLAT.read_text())


def test_hierarchical_netlists_keep_the_named_deck():
    assert prediction.op_deck(OP_DECK, SCHEMATIC.read_text()) == OP_DECK
    assert prediction.op_deck(OP_DECK, (CASES / "cells.spice").read_text()) == OP_DECK


@pytest.mark.parametrize("pattern, replacement, times, message", [
    # a group missing
    (r"^X1[234] .*\n", "", 3, "no sg13_hv_nmos with its gate on offset3_b"),
    (r"^(X1[567] \S+) ncas\S*", r"\1 nbias", 3, "no net ncas in track_hold .* must label it"),
    (r"(?<=^X15 )a(?= )|(?<=ncas__1 )a__7(?= )", "b", 2, "no sg13_hv_nmos with its gate on ncas and channel on a "),
    (r"(?<= )g6p(__\d)?(?= )", "net_9", 11, "no net g6p in track_hold .* must label it"),
    # a group of another size: a finger missing, a device of the other kind taken in, just past 1 % of W or L
    (r"^X5 .*\n.*\n", "", 1, "add up to 12 um of W, not 16 um: x2 x3 x4"),
    (r"^X6 vdd g1n vdd vdd sg13_hv_pmos", "X6 vdd g1n vdd vdd sg13_hv_nmos", 1, "add up to 18 um of W, not 16 um"),
    (r"^(X1 .*) w=8u", r"\1 w=8.17u", 1, "add up to 16.17 um of W"),
    (r"^(X1 .*) l=1u", r"\1 l=1.011u", 1, "x1 .* has L 1.011 um, not 1 um"),
    (r"^X20 .*\n", "", 1, "auxiliary output PMOS on voc_p.* 7 um of W, not 14 um"),
    # garbled lines
    (r"^X3 a_30_80# g1n__1", "X3 g1n__1", 1, "X3 has 3 nodes, a MOS device 4"),
    (r"^X3 a_30_80# g1n__1 a_30_40# vss sg13_hv_nmos", "X3 a_30_80# g1n__1 sg13_hv_nmos a_30_40# vss", 1,
     "X3 has its model among its nodes"),
    (r"^(X2 .*) w=4u", r"\1 w=4q", 1, "netlist, line 8: X2 has w=4q, not a number"),
    (r"^(X2 .*) l=1u", r"\1", 1, "X2 gives no positive L"),
    (r"^(X8 .*) m=2", r"\1 m=0", 1, "X8 has m=0"),
    (r"^X8 ", "Xs1/m8 ", 1, "line 18: Xs1/m8 is no name that an ngspice vector can hold"),
    (r"^\.ends\n", "", 1, "has no .ends"),
    (r"^\.subckt track_hold", ".subckt track_hold_flat", 1, "holds no subcircuit track_hold"),
])
def test_flat_netlist_that_does_not_give_every_group_fails(tmp_path, pattern, replacement, times, message):
    text = variant(tmp_path, "flat.spice", pattern, replacement, times).read_text()
    with pytest.raises(PredictionError, match=message):
        prediction.op_deck(OP_DECK, text)


@pytest.mark.parametrize("pattern, replacement", [
    (r"^(X1 .*) w=8u", r"\1 w=8.15u"),
    (r"^(X1 .*) l=1u", r"\1 l=1.009u"),
    (r"^(X1 .*) l=1u", r"\1 l=0.991u"),
])
def test_flat_sizes_just_inside_one_percent_pass(tmp_path, pattern, replacement):
    assert flat_groups(variant(tmp_path, "flat.spice", pattern, replacement).read_text())["xs1.xm1p"] == ["x0", "x1"]


def test_flat_deck_refuses_a_probe_of_an_unlabelled_net():
    lines = [line if line.startswith("*") else re.sub(r"(?<= )a(?=(__7)? )", "anet", line)
             for line in FLAT.read_text().splitlines()]
    text = "\n".join(lines)
    assert text.count("anet") == 6
    with pytest.raises(PredictionError, match="no net a in track_hold"):
        prediction.op_deck(OP_DECK, text)
    devices, nets = prediction.block_devices(FLAT.read_text())
    groups = prediction.find_groups(devices, nets)
    with pytest.raises(PredictionError, match="probes a, b, which the flat netlist does not name"):
        prediction.flat_deck(OP_DECK, groups, nets - {"a", "b"})


@pytest.mark.parametrize("line, message", [
    ("let gm_twice = 2 * @n.x1.xs1.xm1p.nsg13_hv_nmos[gm]", "reads xs1.xm1p in an expression"),
    ("let vth_m1 = @n.x1.xs1.xm1p.nsg13_hv_nmos[vth]", "reads vth of xs1.xm1p, which does not add"),
    ("let gm_m1 = @n.x1.xs1.xm1p.nsg13_hv_pmos[gm]", "reads xs1.xm1p as sg13_hv_pmos"),
])
def test_flat_deck_refuses_a_device_value_that_a_group_cannot_give(line, message):
    devices, nets = prediction.block_devices(FLAT.read_text())
    with pytest.raises(PredictionError, match=message):
        prediction.flat_deck(f"title\n{line}\nprint gm_m1\n", prediction.find_groups(devices, nets), nets)


def test_flat_deck_refuses_a_line_that_takes_a_value_left_out():
    devices, nets = prediction.block_devices(FLAT.read_text())
    deck = "title\nlet gds_tail = @n.x1.xs1.xmt3.nsg13_hv_nmos[gds]\n* gds_tail\nlet ro = 1 / gds_tail\n"
    with pytest.raises(PredictionError, match="'let ro = 1 / gds_tail' takes gds_tail"):
        prediction.flat_deck(deck, prediction.find_groups(devices, nets), nets)


# the schematic flattened as extraction would write it, so that each group is known

def flatten(text, top="track_hold", fingers=False):
    """The subcircuit top with its hierarchy expanded: devices renumbered X0, X1, ..., the top cell's nets kept and
    the inner nets of sub-cells renamed net0, net1, ...; with the schematic path of each device. With fingers, a MOS
    device of ng fingers becomes ng devices of one, and finger k whose gate is a net of the top cell takes it from a
    piece NET__k, joined to the net by 1 ohm, as extraction with wire resistance would write it."""
    lines = logical_lines(text)
    cells = subckts(lines)
    devices, origins, inner, pieces = [], {}, {}, {}

    def add(words, origin):
        origins[f"x{len(devices)}"] = origin
        devices.append(" ".join([f"X{len(devices)}"] + words))

    def expand(cell, outer, prefix):
        first, last, _ = cells[cell]
        for line in lines[first + 1:last - 1]:
            words = line.split()
            if not words or words[0][0] in "*.":
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            nets = [node if outer is None else outer.get(node) or inner.setdefault(prefix + node, f"net{len(inner)}")
                    for node in nodes[:-1]]
            origin = prefix + words[0].lower()
            if nodes[-1] in cells:
                expand(nodes[-1], dict(zip(cells[nodes[-1]][2], nets)), f"{origin}.")
            elif not fingers or nodes[-1] not in prediction.MOS_MODELS:
                add(nets + nodes[-1:] + [f"{key}={value}" for key, value in values.items()], origin)
            else:
                count = int(values.get("ng", "1"))
                width = prediction.spice_number(values["w"]) / count
                values.update(w=f"{width * 1e6:.6g}u", ng="1")
                for finger in range(1, count + 1):
                    gate = nets[1]
                    if gate not in inner.values():
                        gate = pieces.setdefault((gate, finger), f"{gate}__{finger}")
                    add([nets[0], gate] + nets[2:] + nodes[-1:] + [f"{key}={value}" for key, value in values.items()],
                        origin)

    expand(top, None, "")
    wires = [f"Rpiece{number} {net} {piece} 1" for number, ((net, _), piece) in enumerate(pieces.items())]
    flat = "\n".join([f".subckt {top} {' '.join(cells[top][2])}"] + devices + wires + [".ends"]) + "\n"
    return flat, origins


def test_flattened_schematic_gives_each_group_its_schematic_devices():
    flat, origins = flatten(SCHEMATIC.read_text())
    assert len(origins) == 329
    groups = {path: sorted(origins[name] for name in names) for path, names in flat_groups(flat).items()}
    assert groups == {path: [path] for path in prediction.GROUPS if not path.startswith("xo1")} | {
        "xo1p.xmp": [f"xo{unit}p.xmp" for unit in range(1, 6)], "xo1n.xmp": [f"xo{unit}n.xmp" for unit in range(1, 6)]}
    deck = prediction.op_deck(OP_DECK, flat)
    assert deck.count("let hold_gm_xm3p = ") == 1 and deck.count("let track_ids_xo1n_xmp = ") == 6


def test_flattened_schematic_in_fingers_gives_each_group_its_fingers():
    flat, origins = flatten(SCHEMATIC.read_text(), fingers=True)
    assert "X0 net0 clk__1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1" in flat
    assert "sg13_hv_nmos w=4u l=1u ng=1 m=1" in flat and "Rpiece0 clk clk__1 1" in flat
    groups = {path: sorted(origins[name] for name in names) for path, names in flat_groups(flat).items()}
    assert {path: len(names) for path, names in groups.items()} == {
        "xs1.xm1p": 4, "xs1.xm1n": 4, "xs1.xm2p": 4, "xs1.xm2n": 4, "xs1.xm3p": 8, "xs1.xm3n": 8, "xs1.xmca": 8,
        "xoap.xmp": 2, "xoan.xmp": 2, "xo1p.xmp": 10, "xo1n.xmp": 10}
    assert groups["xs1.xm3n"] == ["xs1.xm3n"] * 8
    assert groups["xo1p.xmp"] == sorted(f"xo{unit}p.xmp" for unit in range(1, 6) for _ in range(2))


# command line on a flat netlist

def test_command_reads_a_flat_netlist(signoff, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(FLAT))
    assert prediction.main(["prediction.py", str(CASES / "bench.spice")]) == 0
    printed = sizing.parse_points(capsys.readouterr().out)
    assert printed["voc_ratio"] == pytest.approx(1.0078, rel=1e-3)
    deck = (signoff / "run" / "op" / "th_op.spice").read_text()
    assert "let hold_gm_xm3n = hold_gm_xm3n + @n.x1.x14.nsg13_hv_nmos[gm]" in deck
    assert f'.include "{FLAT}"' in (signoff / "run" / "op" / "run.inc").read_text()


def test_command_fails_on_a_flat_netlist_without_a_group(signoff, monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(variant(tmp_path, "flat.spice", r"^X1[01] .*\n", "", 2)))
    assert prediction.main(["prediction.py", str(CASES / "bench.spice")]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "no sg13_hv_nmos with its gate on g3p (M3 on g3p)" in err
    assert not (signoff / "run" / "op" / "ngspice.log").exists()
