from pathlib import Path

import pytest

from ortho_track.probe import ProbeError, bench_body, break_net
from scripts import load_script

CASES = Path(__file__).resolve().parent / "cases" / "probe"


def cells():
    return (CASES / "cells.spice").read_text()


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
    import re

    root = Path(__file__).resolve().parent.parent
    module = load_script(root / "benches" / "cmloop.py")
    deck = (root / "xschem" / "tb_th_cmloop.sch").read_text()
    for cell, instance, net, new in module.BREAKS:
        assert re.search(rf"(?m)^V\w+ x1\.{new} x1\.{net} dc 0 ac 0$", deck)
        assert re.search(rf"(?m)^I\w+ 0 x1\.{new} dc 0 ac 0$", deck)
        text = (root / "xschem" / "track_hold" / f"{cell}.sch").read_text()
        assert re.search(rf"name={instance}}}", text, re.I)
