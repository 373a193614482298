from pathlib import Path

import pytest

from scripts import load_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/loopcheck"
loopcheck = load_script(ROOT / "benches/loopcheck.py")


def probe():
    return loopcheck.parse_figures((CASES / "probe.txt").read_text())


def shifted(crossover_ratio=1.0, phase_shift=0.0):
    figures = probe()
    figures["unity_gain_mhz"] *= crossover_ratio
    figures["phase_margin_deg"] += phase_shift
    return figures


def test_parse_probe_log():
    figures = probe()
    assert figures["unity_gain_mhz"] == pytest.approx(29.97478)
    assert figures["phase_margin_deg"] == pytest.approx(77.2294)


# a ratio above one puts the open loop higher, below one the probe higher
@pytest.mark.parametrize("ratio", [1.049, 0.951])
def test_crossover_inside(ratio):
    passed, problems = loopcheck.compare(probe(), shifted(crossover_ratio=ratio))
    assert passed, problems


@pytest.mark.parametrize("ratio", [1.051, 0.949])
def test_crossover_outside(ratio):
    passed, problems = loopcheck.compare(probe(), shifted(crossover_ratio=ratio))
    assert not passed
    assert any("crossover" in problem for problem in problems)


@pytest.mark.parametrize("shift", [2.99, -2.99])
def test_phase_inside(shift):
    passed, problems = loopcheck.compare(probe(), shifted(phase_shift=shift))
    assert passed, problems


@pytest.mark.parametrize("shift", [3.01, -3.01])
def test_phase_outside(shift):
    passed, problems = loopcheck.compare(probe(), shifted(phase_shift=shift))
    assert not passed
    assert any("phase" in problem for problem in problems)


@pytest.mark.parametrize("case", ["missing.txt", "failed.txt"])
@pytest.mark.parametrize("probe_first", [True, False])
def test_missing_figure_fails(case, probe_first):
    other = loopcheck.parse_figures((CASES / case).read_text())
    pair = (probe(), other)
    passed, problems = loopcheck.compare(*(pair if probe_first else pair[::-1]))
    assert not passed
    assert any("missing" in problem for problem in problems)


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="garbled"):
        loopcheck.parse_figures((CASES / "garbled.txt").read_text())


def test_repeated_figure_fails():
    with pytest.raises(ValueError, match="twice"):
        loopcheck.parse_figures((CASES / "probe.txt").read_text() * 2)
