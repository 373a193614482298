import math
from pathlib import Path

import pytest

from scripts import load_script

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"

sizing = load_script(ROOT / "sizing" / "track_hold.py", "track_hold_sizing")

SizingError = sizing.SizingError
V = 13.5e-3


# G_oc

def test_closed_loop_gain_of_the_paper_resistors():
    assert sizing.closed_loop_gain(8e3, 150e3) == pytest.approx(19.75, rel=1e-12)


def test_closed_loop_gain_of_the_drawn_cells():
    drawn = sizing.drawn_values()
    assert drawn["r1"] == pytest.approx(7995, rel=1e-3)
    assert drawn["r2"] == pytest.approx(149.9e3, rel=1e-3)
    assert sizing.closed_loop_gain(drawn["r1"], drawn["r2"]) == pytest.approx(1 + 149.9e3 / 7995, rel=1e-3)


@pytest.mark.parametrize("r1, r2", [(0, 150e3), (8e3, 0), (-8e3, 150e3), (8e3, -150e3), (None, 150e3),
                                    (8e3, None), (math.nan, 150e3), (8e3, math.inf), (True, 150e3), ("8k", 150e3)])
def test_closed_loop_gain_refuses_a_bad_resistor(r1, r2):
    with pytest.raises(SizingError):
        sizing.closed_loop_gain(r1, r2)


def test_closed_loop_gain_just_above_zero():
    assert sizing.closed_loop_gain(1e-9, 1e-9) == pytest.approx(2.0)


def test_drawn_values_refuse_a_table_without_r1(tmp_path):
    table = tmp_path / "cells.toml"
    table.write_text('[[cell]]\nname = "res_w1_l28p9_s20"\nprimitive = "segmented_resistor"\n'
                     'w = 1.0\nlength = 28.9\ncount = 20\n')
    with pytest.raises(SizingError, match="res_w1_l10p1_s3"):
        sizing.drawn_values(table)


# operating-point files

def test_operating_point_file_reads():
    points = sizing.read_points(CASES / "op_tt.txt")
    assert points["hold_gm_xm1p"] == pytest.approx(3.3911477568e-04)
    assert points["aux_gain"] == pytest.approx(1.0673416856e+04)


@pytest.mark.parametrize("name, message", [
    ("op_truncated.txt", "did not finish"),
    ("op_garbled.txt", "not a number"),
    ("op_blank.txt", "no single number"),
    ("op_nan.txt", "nan"),
    ("absent.txt", "no operating-point file"),
])
def test_bad_operating_point_file_fails(name, message):
    with pytest.raises(SizingError, match=message):
        sizing.read_points(CASES / name)


def test_operating_point_without_a_figure_fails():
    points = sizing.read_points(CASES / "op_no_aux_gain.txt")
    with pytest.raises(SizingError, match="aux_gain"):
        sizing.size_corner(points, sizing.drawn_values())


def test_empty_operating_point_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(SizingError):
        sizing.read_points(path)


def test_loop_log_without_figures_fails():
    assert sizing.read_loop(CASES / "loop_synthetic.txt")["unity_gain_mhz"] == pytest.approx(21.93)
    with pytest.raises(SizingError, match="unity_gain_mhz"):
        sizing.read_loop(CASES / "loop_out_of_range.txt")


# formulas against hand calculations

def test_nulling_resistor():
    assert sizing.nulling_resistor(4.5e-12, 668.22e-15, 0.8e-3) == pytest.approx(9667.886, rel=1e-6)
    for bad in [(4.5e-12, 0, 0.8e-3), (4.5e-12, 668e-15, 0), (0, 668e-15, 0.8e-3), (4.5e-12, 668e-15, -1e-3)]:
        with pytest.raises(SizingError):
            sizing.nulling_resistor(*bad)


def test_degenerated_and_plain_pairs():
    assert sizing.degenerated_gm(335e-6, 335e-6, 7995) == pytest.approx(2 / (2 / 335e-6 + 7995), rel=1e-12)
    assert sizing.degenerated_gm(335e-6, 335e-6, 7995) == pytest.approx(143.2137e-6, rel=1e-5)
    assert sizing.pair_gm(190e-6, 154e-6) == sizing.pair_gm(154e-6, 190e-6) == pytest.approx(170.116e-6, rel=1e-5)
    with pytest.raises(SizingError):
        sizing.degenerated_gm(335e-6, 335e-6, 0)


def test_stored_offset_with_equal_gm():
    assert sizing.stored_offset(19.75, 128e-6, 128e-6, 128e-6) == pytest.approx(0.799875, rel=1e-9)


@pytest.mark.parametrize("gm1, gm2, gm3, voc, injected", [
    (180e-6, 100e-6, 120e-6, 19.75 * V * (1 + 280 / 120), V * 400 / 100),
    (100e-6, 180e-6, 120e-6, 19.75 * V * (1 + 280 / 120), V * 400 / 180),
    (120e-6, 100e-6, 180e-6, 19.75 * V * (1 + 220 / 180), V * 400 / 100),
    (180e-6, 180e-6, 100e-6, 1.226475, 34.5e-3),
])
def test_stored_and_injected_offset_with_unequal_gm(gm1, gm2, gm3, voc, injected):
    assert sizing.stored_offset(19.75, gm1, gm2, gm3) == pytest.approx(voc, rel=1e-9)
    assert sizing.injected_offset(gm1, gm2, gm3) == pytest.approx(injected, rel=1e-9)


def test_stored_offset_with_unequal_batteries():
    assert sizing.stored_offset(19.75, 180e-6, 100e-6, 120e-6, 10e-3, 20e-3, 5e-3) == pytest.approx(
        19.75 * (5e-3 + 3.8e-6 / 120e-6), rel=1e-9)
    with pytest.raises(SizingError):
        sizing.stored_offset(19.75, 180e-6, 100e-6, 0)


def test_attenuation():
    assert sizing.attenuation(10000, 20) == pytest.approx(1 / 501, rel=1e-12)
    with pytest.raises(SizingError):
        sizing.attenuation(0, 19.75)


def test_corner_from_the_tt_file():
    drawn = {"r1": 8e3, "r2": 150e3, "rdeg": 7995, "rc": 9.4e3, "rzoc": 26e3, "cc": 668e-15, "ccoc": 503e-15}
    points = sizing.read_points(CASES / "op_tt.txt")
    figures = sizing.size_corner(points, drawn)
    gm1 = 2 / (1 / 3.3911477568e-04 + 1 / 3.3054265888e-04 + 7995)
    gm2 = 2 / (1 / 3.3054288923e-04 + 1 / 3.3911504777e-04 + 7995)
    gm3 = 2 / (1 / 1.9003248068e-04 + 1 / 1.5393528317e-04)
    assert figures["gm1"] == pytest.approx(gm1, rel=1e-9)
    assert figures["gm3"] == pytest.approx(gm3, rel=1e-9)
    assert figures["gm3_chord"] == pytest.approx((1.2640736000e-05 - 9.2198042334e-06) / 1.9906430127e-02, rel=1e-9)
    assert figures["voc_predicted"] == pytest.approx(19.75 * V * (1 + (gm1 + gm2) / gm3), rel=1e-9)
    assert figures["attenuation"] == pytest.approx(1 / (1 + 1.0673416856e+04 / 19.75), rel=1e-9)
    assert figures["voc_simulated"] == pytest.approx(0.65982248887)


# crossover checks, each limit and a case just past it

def test_capacitance_for_the_target():
    assert sizing.capacitance_for(668.22e-15, 21.9e6, 21.5e6) == pytest.approx(668.22e-15 * 21.9 / 21.5, rel=1e-12)
    with pytest.raises(SizingError):
        sizing.capacitance_for(668.22e-15, 0, 21.5e6)


@pytest.mark.parametrize("value, inside", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_within_ten_percent(value, inside):
    assert sizing.within(value, 1.0, 0.10) is inside


@pytest.mark.parametrize("mhz, caught", [(19.95, True), (19.999, True), (20.0, False), (20.001, False), (21.9, False)])
def test_half_width_fault_limit(mhz, caught):
    assert sizing.fault_caught(mhz) is caught


@pytest.mark.parametrize("mhz", [0, -19.0, math.nan, None])
def test_half_width_fault_refuses_a_bad_figure(mhz):
    with pytest.raises(SizingError):
        sizing.fault_caught(mhz)


# deck edits

DECK = """.param vdd=3.3 ibias=10u
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.subckt th_stage1 g1p g1n g2p g2n g3p xa xb vss
XM1p xa g1p s1p vss sg13_hv_nmos w=16u l=1u ng=4 m=1
XM1n xb g1n s1n vss sg13_hv_nmos w=16u l=1u ng=4 m=1
XM2p xb g2p s2p vss sg13_hv_nmos w=16u l=1u ng=4 m=1
XM2n xa g2n s2n vss sg13_hv_nmos w=16u l=1u ng=4 m=1
XM3p xb g3p s3 vss sg13_hv_nmos w=24u l=1u ng=4 m=1
.ends
XM1 b en a vss sg13_hv_nmos w=4u l=0.45u ng=2 m=1
"""


def test_corner_deck_and_halved_pairs():
    text = sizing.halve_main_pairs(sizing.corner_deck(DECK, sizing.CORNERS[1]))
    lines = text.splitlines()
    assert ".lib cornerMOShv.lib mos_ss" in lines and ".lib cornerCAP.lib cap_wcs" in lines
    assert ".param vdd=3 ibias=9e-06" in lines and ".temp 125" in lines
    assert sum("w=8u l=1u" in line for line in lines) == 4
    assert "w=24u" in text and "XM1 b en a vss sg13_hv_nmos w=4u" in text


def test_deck_edits_refuse_a_missing_line():
    with pytest.raises(SizingError, match="cornerCAP"):
        sizing.corner_deck(DECK.replace(".lib cornerCAP.lib cap_typ\n", ""), sizing.CORNERS[0])
    with pytest.raises(SizingError, match="add up to 48 um"):
        sizing.halve_main_pairs(DECK.replace("XM2n xa g2n", "XM2n xa g3n"))


def test_chord_gm():
    assert sizing.chord_gm(3.42e-6, 20e-3) == pytest.approx(171e-6, rel=1e-12)
    assert sizing.chord_gm(-3.42e-6, -20e-3) == pytest.approx(171e-6, rel=1e-12)
    for current, voltage in [(3.42e-6, 0), (3.42e-6, -20e-3), (0, 20e-3), (3.42e-6, math.nan)]:
        with pytest.raises(SizingError):
            sizing.chord_gm(current, voltage)


# fixed load share (design review R27)

SHARE = {"hold_ids_xmla": -40e-6, "hold_ids_xmlb": -40e-6, "hold_ids_xmt1p": 40e-6, "hold_ids_xmt1n": 40e-6,
         "hold_ids_xmt3": 22e-6}


def test_load_share_by_hand():
    # 40 uA of fixed load against 40 uA of M1's tail and half of M3's 22 uA
    assert sizing.load_share(SHARE) == pytest.approx(40 / 51, rel=1e-12)


@pytest.mark.parametrize("fixed, fits", [(45.89e-6, True), (45.91e-6, False)])
def test_load_share_either_side_of_the_limit(fixed, fits):
    # 0.9 of 51 uA is 45.9 uA
    share = sizing.load_share(dict(SHARE, hold_ids_xmla=-fixed))
    assert sizing.share_fits(share) is fits


@pytest.mark.parametrize("larger", ["hold_ids_xmla", "hold_ids_xmlb"])
def test_load_share_takes_the_larger_side(larger):
    assert sizing.load_share(dict(SHARE, **{larger: -44e-6})) == pytest.approx(44 / 51, rel=1e-12)


@pytest.mark.parametrize("tail", ["hold_ids_xmt1p", "hold_ids_xmt1n"])
def test_load_share_takes_the_weaker_pull_down(tail):
    assert sizing.load_share(dict(SHARE, **{tail: 35e-6})) == pytest.approx(40 / 46, rel=1e-12)


def test_load_share_without_a_figure_fails():
    points = dict(SHARE)
    del points["hold_ids_xmt3"]
    with pytest.raises(SizingError, match="hold_ids_xmt3"):
        sizing.load_share(points)


@pytest.mark.parametrize("name", ["hold_ids_xmt1p", "hold_ids_xmt3"])
def test_load_share_refuses_a_dead_tail(name):
    with pytest.raises(SizingError, match=name):
        sizing.load_share(dict(SHARE, **{name: 0.0}))


@pytest.mark.parametrize("value", [math.nan, -0.1])
def test_share_fits_refuses_a_garbled_share(value):
    with pytest.raises(SizingError):
        sizing.share_fits(value)


# start-up share with voc at vss (M3 off)

START = {"start_ids_xmla": -40e-6, "start_ids_xmlca": -0.5e-6, "start_ids_xmlb": -40e-6, "start_ids_xmlcb": -0.5e-6,
         "start_ids_xm1p": 40e-6, "start_ids_xm2n": 40e-6, "start_ids_xm3n": 1e-9,
         "start_ids_xm1n": 40e-6, "start_ids_xm2p": 40e-6, "start_ids_xm3p": 1e-9}


def test_startup_share_by_hand():
    # 40.5 uA of load against 80 uA of M1 and M2, M3 all but off
    assert sizing.startup_share(START) == pytest.approx(40.5e-6 / 80.001e-6, rel=1e-12)


@pytest.mark.parametrize("controlled, fits", [(31.9e-6, True), (32.1e-6, False)])
def test_startup_share_either_side_of_the_limit(controlled, fits):
    # 0.9 of 80 uA is 72 uA, of which 40 uA is fixed
    points = dict(START, start_ids_xmlca=-controlled, start_ids_xm3n=0.0)
    assert sizing.share_fits(sizing.startup_share(points)) is fits


@pytest.mark.parametrize("load", ["start_ids_xmlca", "start_ids_xmlcb"])
def test_startup_share_takes_the_larger_side(load):
    points = dict(START, start_ids_xm3n=0.0, start_ids_xm3p=0.0, **{load: -38e-6})
    assert sizing.startup_share(points) == pytest.approx(78 / 80, rel=1e-12)


@pytest.mark.parametrize("pull, other", [("start_ids_xm2n", "start_ids_xm2p"), ("start_ids_xm2p", "start_ids_xm2n")])
def test_startup_share_takes_the_weaker_pull_down(pull, other):
    points = dict(START, start_ids_xm3n=0.0, start_ids_xm3p=0.0, start_ids_xmlca=0.0, start_ids_xmlcb=0.0,
                  **{pull: 20e-6, other: 30e-6})
    assert sizing.startup_share(points) == pytest.approx(40 / 60, rel=1e-12)


def test_startup_share_without_a_figure_fails():
    points = dict(START)
    del points["start_ids_xmlcb"]
    with pytest.raises(SizingError, match="start_ids_xmlcb"):
        sizing.startup_share(points)


def test_startup_share_refuses_a_dead_side():
    points = dict(START, start_ids_xm1p=0.0, start_ids_xm2n=0.0, start_ids_xm3n=0.0)
    with pytest.raises(SizingError):
        sizing.startup_share(points)
