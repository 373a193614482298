import math
from pathlib import Path

import numpy as np
import pytest

from scripts import load_script

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "transconductor"

transconductor = load_script(ROOT / "sizing" / "transconductor.py")

OFFSET = transconductor.OFFSET
HAND_DB = -20 * math.log10(3 * 0.25 * OFFSET * transconductor.PEAK)


def curve(name):
    return transconductor.read_sweep(CASES / name)


# hand calculation

def test_cubic_gm_and_third_order():
    cubic = curve("cubic.txt")
    assert transconductor.transconductance(cubic) == pytest.approx(128e-6, rel=1e-4)
    assert transconductor.third_order(cubic) == pytest.approx(0.25, rel=1e-3)


def test_cubic_sfdr_matches_hand():
    value, spur = transconductor.static_sfdr(curve("cubic.txt"))
    assert spur == 2 * transconductor.CYCLES
    assert value == pytest.approx(HAND_DB, abs=0.5)


def test_cubic_hand_check_passes():
    assert abs(transconductor.hand_check(curve("cubic.txt"), 0.25)) < 0.5


def test_hand_check_catches_doubled_offset():
    with pytest.raises(transconductor.HandCheckError):
        transconductor.hand_check(curve("cubic.txt"), 0.25, 2 * OFFSET, 2 * OFFSET)


def test_hand_check_catches_swapped_sign():
    with pytest.raises(transconductor.HandCheckError):
        transconductor.hand_check(curve("cubic.txt"), 0.25, -OFFSET, -OFFSET)


def test_hand_check_catches_reversed_battery():
    with pytest.raises(transconductor.HandCheckError):
        transconductor.hand_check(curve("cubic.txt"), 0.25, OFFSET, -OFFSET)


def test_hand_check_passes_a_coefficient_five_percent_off():
    assert abs(transconductor.hand_check(curve("cubic.txt"), 0.25 * 1.05)) < 0.5


def test_hand_check_catches_wrong_coefficient():
    with pytest.raises(transconductor.HandCheckError):
        transconductor.hand_check(curve("cubic.txt"), 0.25 * 1.07)


def test_balanced_stages_leave_no_penalty():
    value, _ = transconductor.static_sfdr(curve("cubic.txt"), balanced=True)
    assert value > transconductor.FLOOR_DB


# largest spur

@pytest.mark.parametrize("name, bin_, decibels", [("spurs_second.txt", 26, 52.2), ("spurs_fourth.txt", 52, 61.5)])
def test_largest_spur_of_a_curve(name, bin_, decibels):
    value, spur = transconductor.static_sfdr(curve(name))
    assert spur == bin_
    assert value == pytest.approx(decibels, abs=0.1)


@pytest.mark.parametrize("low, high, expected", [(1e-3, 1e-4, 5), (1e-4, 1e-3, 40)])
def test_largest_spur_of_a_wave(low, high, expected):
    phase = 2 * np.pi * np.arange(128) / 128
    wave = np.sin(13 * phase) + low * np.sin(5 * phase) + high * np.cos(40 * phase) + 0.3
    value, spur = transconductor.sfdr(wave)
    assert spur == expected
    assert value == pytest.approx(60.0, abs=1e-6)


def test_spur_at_nyquist_is_not_doubled():
    phase = 2 * np.pi * np.arange(128) / 128
    wave = np.sin(13 * phase) + 1e-3 * np.cos(64 * phase)
    assert transconductor.sfdr(wave) == (pytest.approx(60.0, abs=1e-6), 64)


def test_incoherent_tone_is_refused():
    with pytest.raises(ValueError):
        transconductor.input_tone(samples=128, cycles=16)


# sweep limits

def test_sweep_just_reaching_the_window_passes():
    value, _ = transconductor.static_sfdr(curve("reach_edge.txt"))
    assert value == pytest.approx(HAND_DB, abs=0.5)


def test_sweep_just_short_of_the_window_fails():
    with pytest.raises(transconductor.SweepError, match="must reach"):
        transconductor.static_sfdr(curve("reach_short.txt"))


def test_step_just_over_a_millivolt_fails():
    with pytest.raises(transconductor.SweepError, match="step"):
        curve("step_coarse.txt")


def test_current_that_dips_fails():
    with pytest.raises(transconductor.SweepError, match="not rising"):
        transconductor.static_sfdr(curve("dip.txt"))


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no sweep file"),
    ("empty.txt", "empty"),
    ("truncated.txt", "points"),
    ("garbled.txt", "not a number"),
    ("ragged.txt", "fields"),
    ("no_header.txt", "header"),
])
def test_bad_sweep_fails(name, message):
    with pytest.raises(transconductor.SweepError, match=message):
        curve(name)


def test_bad_sweep_fails_from_the_command_line(capsys):
    assert transconductor.main(["--check", str(CASES / "cubic.txt")]) == 0
    assert transconductor.main(["--check", str(CASES / "cubic.txt"), str(CASES / "garbled.txt")]) == 1
    assert "not a number" in capsys.readouterr().err


def test_study_without_sweeps_fails(tmp_path, capsys):
    table = tmp_path / "table.rst"
    assert transconductor.main(["--out", str(tmp_path), "--reuse", "--rst", str(table)]) == 1
    assert "no sweep file" in capsys.readouterr().err
    rows = table.read_text().split("   * - ")[2:]
    assert len(rows) == 10
    for row in rows:
        cells = row.splitlines()
        assert cells[2] == "     - failed, failed, failed"
        assert cells[3] == "     - failed, failed, failed"


# table

def test_halved_ratio_in_the_table():
    results = []
    candidate = transconductor.CANDIDATES[3]
    for corner in ("tt", "slow", "fast"):
        results.append(transconductor.Result(corner, candidate, "extracted", gm=100e-6, sfdr=63.0, balanced=200.0))
    results.append(transconductor.Result("slow", transconductor.halved(candidate), "extracted", gm=87.5e-6))
    row = [r for r in transconductor.rows(results) if r[0] == candidate.label and r[1].startswith("extracted")][0]
    assert row[-1] == "0.875"
    assert row[3] == "63.0, 63.0, 63.0"
    assert row[5] == "> 150, > 150, > 150"
