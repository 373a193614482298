import re
from pathlib import Path

import pytest

from ortho_track.probe import ProbeError, bench_body, break_gated, break_net, break_switch
from scripts import load_script

CASES = Path(__file__).resolve().parent / "cases" / "probe"


def cells():
    return (CASES / "cells.spice").read_text()


def flat():
    return (CASES / "flat.spice").read_text()


def track_break(text):
    return break_gated(text, "top", ("trk", "trk_b"), "cmm", "cmm_break")


def test_break_moves_one_terminal_in_the_named_cell():
    text = break_net(cells(), "top", "xscm", "cmm", "cmm_break")
    assert "xscm cmm_break cmc en vdd vss inner" in text
    assert "xscm cmm cmc en inner" in text
    assert "xcm1 out cmm vdd vss amp" in text


def test_port_with_a_similar_name_is_kept():
    text = break_net(cells(), "top", "xscm", "cmm", "cmm_break")
    assert ".subckt top vdd vss out cmm_ok en" in text


@pytest.mark.parametrize("instance, net, new, message", [
    ("xnone", "cmm", "cmm_break", "no instance"),
    ("xtwo", "cmm", "cmm_break", "2 terminals"),
    ("xscm", "cma", "cma_break", "0 terminals"),
    ("xscm", "cmm", "cmc", "already exists"),
])
def test_break_refuses(instance, net, new, message):
    with pytest.raises(ProbeError, match=message):
        break_net(cells(), "top", instance, net, new)


def test_break_in_a_missing_cell_fails():
    with pytest.raises(ProbeError, match="no instance"):
        break_net(cells(), "absent", "xscm", "cmm", "cmm_break")


def test_flat_break_moves_the_channel_terminals_on_pieces_of_the_net():
    lines = track_break(flat()).split("\n")
    assert lines[2].startswith("X0 cmm_break trk__2 cmc__1 vss sg13_hv_nmos ")
    assert lines[3].startswith("X1 cmc__1 trk__1 cmm_break vss sg13_hv_nmos ")
    assert lines[4].startswith("X2 cmc__2 trk_b cmm_break vdd sg13_hv_pmos ")
    assert lines[5].startswith("X3 cmm_break trk_b__label3xt0 cmc__2 vdd sg13_hv_pmos ")


@pytest.mark.parametrize("line", [
    "X4 cmm__3 hld cma vss sg13_hv_nmos",
    "X5 cma hld_b__1 cmm vdd sg13_hv_pmos",
    "X6 inp trk offset vss sg13_hv_nmos",
    "X7 cmm_ok trk__1 out vss sg13_hv_nmos",
    "X8 cmm__1 bias vdd vdd sg13_hv_pmos",
    "X9 cmm trk vss rppd w=1u l=10u",
    "X11 cmc__1 trk__1 inp cmm__3 sg13_hv_nmos",
    "Rw0 cmm cmm__1 14.0215",
    "Rw2 cmm cmm__label0xt2 44.7012",
    "Cw0 cmm__1 trk__2 3.03975e-17",
    "Cw1 cmm__3 vss 2.02623e-16",
    ".subckt other cmm trk\nX0 cmm trk cmc vss sg13_hv_nmos",
])
def test_flat_break_keeps_what_the_phases_do_not_switch_on_the_net(line):
    assert line in track_break(flat())


def test_flat_break_does_not_hang_on_the_order_of_the_phases():
    assert track_break(flat()) == break_gated(flat(), "top", ("trk_b", "trk"), "cmm", "cmm_break")


def test_flat_break_of_the_other_phase_moves_only_its_own_transistors():
    lines = break_gated(flat(), "top", ("hld", "hld_b"), "cmm", "cmm_break").split("\n")
    assert lines[6].startswith("X4 cmm_break hld cma vss ")
    assert lines[7].startswith("X5 cma hld_b__1 cmm_break vdd ")
    assert lines[2].startswith("X0 cmm__1 trk__2 cmc__1 vss ")


@pytest.mark.parametrize("cell, phases, net, new, message", [
    ("top", ("trk", "trk_b"), "cmx", "cmx_break", "no transistor gated by trk, trk_b"),
    ("top", ("trk", "clk"), "cmm", "cmm_break", "no transistor gated by clk has"),
    ("top", ("trk", "trk_b"), "cmm", "cma", "net cma already exists"),
    ("top", ("trk", "trk_b"), "cmm", "cmc", "net cmc already exists"),
    ("absent", ("trk", "trk_b"), "cmm", "cmm_break", "no subcircuit absent"),
])
def test_flat_break_refuses(cell, phases, net, new, message):
    with pytest.raises(ProbeError, match=message):
        break_gated(flat(), cell, phases, net, new)


def test_flat_break_to_a_net_that_exists_only_in_pieces_fails():
    text = flat().replace("X0 cmm trk cmc vss", "X0 cmm trk cmd vss")
    assert " cmc " not in text and "cmc__1" in text
    with pytest.raises(ProbeError, match="net cmc already exists"):
        break_gated(text, "top", ("trk", "trk_b"), "cmm", "cmc")


def test_flat_break_with_a_transistor_cut_short_fails():
    with pytest.raises(ProbeError, match="garbled line in subcircuit top: X2 cmm__1 trk cmc sg13_hv_nmos"):
        track_break((CASES / "flat_garbled.spice").read_text())


@pytest.mark.parametrize("line", [
    "X10 cmm__1 trk cmc vss vss sg13_hv_nmos w=2u",
    "X10 cmm__1 trk sg13_hv_nmos w=2u",
    "X10 cmm__1 trk cmc vss",
    "X10 cmm__1",
    "M10 cmm__1 trk cmc nmos",
    "Rw9 cmm__1 3.1",
    "X10 cmm__1 trk cmc vss sg13_hv_nmos w=2u l=",
    "X10 cmm__1 trk cmc vss sg13_hv_nmos w=2u stray",
    "=X10 cmm__1 trk cmc vss sg13_hv_nmos",
])
def test_flat_break_with_a_garbled_line_fails(line):
    text = flat().replace("Rw0 cmm", f"{line}\nRw0 cmm")
    with pytest.raises(ProbeError, match="garbled line in subcircuit top: " + re.escape(line)):
        track_break(text)


def test_flat_break_reads_a_transistor_of_four_nodes_and_a_value_given_as_parameter():
    text = flat().replace("Rw0 cmm", "M10 cmm__1 trk_b cmc vdd pmos w=4u\nRw9 cmm__1 cmc r = 3.1\nRw0 cmm")
    assert "M10 cmm_break trk_b cmc vdd pmos w=4u" in track_break(text)


def test_flat_break_in_an_open_subcircuit_fails():
    with pytest.raises(ProbeError, match="not closed"):
        track_break(flat().replace(".ends top", ""))


def test_switch_break_takes_the_named_instance_where_the_cell_holds_it():
    text = break_switch(cells(), "top", "xscm", ("en",), "cmm", "cmm_break")
    assert text == break_net(cells(), "top", "xscm", "cmm", "cmm_break")


def test_switch_break_takes_the_gated_transistors_in_a_flat_cell():
    assert break_switch(flat(), "top", "xscm", ("trk", "trk_b"), "cmm", "cmm_break") == track_break(flat())


def test_switch_break_without_instance_or_transistor_fails():
    with pytest.raises(ProbeError, match="no instance xsw in subcircuit top, and no transistor gated by en"):
        break_switch(cells(), "top", "xsw", ("en",), "cmm", "cmm_break")


def test_body_keeps_the_bench_and_drops_what_the_header_gives():
    body = bench_body((CASES / "bench.spice").read_text(), (CASES / "header.spice").read_text())
    assert "x1 vdd GND out en top" in body
    assert "Vp x1.cmm_break x1.cmm dc 0 ac 0" in body
    assert ".param settle=2u" in body
    assert "ibias=10u" not in body
    assert ".lib" not in body
    assert ".subckt" not in body and "xscm" not in body
    assert ".end\n" not in body + "\n" and body.rstrip().endswith(".endc")


def test_body_without_control_fails():
    with pytest.raises(ProbeError, match="control"):
        bench_body("* title\nx1 a b top\n", "")


def test_body_with_an_open_subcircuit_fails():
    with pytest.raises(ProbeError, match="unbalanced"):
        bench_body("* title\n.subckt top a\n.control\n.endc\n", "")


def test_cmloop_bench_probes_the_nets_that_its_command_splits():
    root = Path(__file__).resolve().parent.parent
    module = load_script(root / "benches" / "cmloop.py")
    deck = (root / "xschem" / "tb_th_cmloop.sch").read_text()
    for cell, instance, phases, net, new in module.BREAKS:
        assert re.search(rf"(?m)^V\w+ x1\.{new} x1\.{net} dc 0 ac 0$", deck)
        assert re.search(rf"(?m)^I\w+ 0 x1\.{new} dc 0 ac 0$", deck)
        text = (root / "xschem" / "track_hold" / f"{cell}.sch").read_text()
        assert re.search(rf"name={instance}}}", text, re.I)
