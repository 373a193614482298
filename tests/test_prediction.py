import os
import re
from pathlib import Path

import pytest

from scripts import load_script

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "prediction"

prediction = load_script(ROOT / "benches" / "prediction.py", "prediction_bench")
sizing = prediction.sizing

PredictionError = prediction.PredictionError
DRAWN = {"r1": 8e3, "r2": 150e3, "rdeg": 7995, "rc": 9.4e3, "rzoc": 26e3, "cc": 668e-15, "ccoc": 503e-15}
V = 13.5e-3


def variant(tmp_path, name, pattern, replacement):
    text, count = re.subn(pattern, replacement, (CASES / name).read_text(), flags=re.MULTILINE)
    assert count == 1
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
