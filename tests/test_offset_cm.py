"""The offset bench's common-mode figures (cm_ripple_mv and cm_error_mv), run in ngspice on waveforms drawn by
piecewise-linear sources, whose figures are known by hand."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "xschem" / "tb_th_offset.sch"
FIRST = "* the output common mode from vcm"
LAST = "no common-mode figure is printed\nend"
VCM = 1.65
FIGURES = ("out_ripple_mv", "aux_ripple_mv", "cm_ripple_mv", "cm_error_mv")


def measurement():
    """The lines of the bench's control block that compute the two figures."""
    text = BENCH.read_text()
    start, end = text.index(FIRST), text.index(LAST) + len(LAST)
    return text[start:end] + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{t:g} {v:.9g}" for t, v in points) + ")"


def level(base, bumps=()):
    """A waveform at base with short bumps (start, end, height), each a trapezoid with 1 ns edges."""
    points = [(0.0, base)]
    for start, end, height in sorted(bumps):
        points += [(start, base), (start + 1e-9, base + height), (end - 1e-9, base + height), (end, base)]
    points.append((4e-6, base))
    return pwl(points)


def deck(outp, outn, voc_p, voc_n, stop="3.8u", inner=("voc_p", "voc_n")):
    # the auxiliary outputs are inner nets of the cell, as in the bench
    return "\n".join([
        "* the offset bench's common-mode measurement on drawn waveforms",
        ".subckt dut ground",
        f"vp {inner[0]} ground {voc_p}",
        f"vn {inner[1]} ground {voc_n}",
        ".ends",
        "x1 0 dut",
        f"voutp outp 0 {outp}",
        f"voutn outn 0 {outn}",
        f"vvcm vcm 0 {VCM}",
        ".control",
        f"tran 1n {stop}",
        measurement(),
        ".endc",
        ".end",
        "",
    ])


def run(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = tmp_path / "cm.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures, done.stdout + done.stderr


def measured(tmp_path, **waves):
    figures, log = run(tmp_path, deck(**waves))
    assert all(name in figures for name in FIGURES), log
    return figures


STILL = level(VCM)


def test_still_outputs_read_zero(tmp_path):
    figures = measured(tmp_path, outp=STILL, outn=STILL, voc_p=STILL, voc_n=STILL)
    assert figures["cm_ripple_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(0, abs=1e-6)


# ripple: a common-mode bump of height h on both outputs is h peak to peak; on one output alone it is h/2

@pytest.mark.parametrize("height, expected", [(1.05e-3, 1.05), (0.95e-3, 0.95)])
def test_output_ripple_either_side_of_1_mv(tmp_path, height, expected):
    bump = level(VCM, [(3.15e-6, 3.16e-6, height)])
    figures = measured(tmp_path, outp=bump, outn=bump, voc_p=STILL, voc_n=STILL)
    assert figures["cm_ripple_mv"] == pytest.approx(expected, rel=1e-3)
    assert (figures["cm_ripple_mv"] <= 1) == (expected <= 1)


def test_ripple_of_one_output_counts_half(tmp_path):
    bump = level(VCM, [(3.15e-6, 3.16e-6, 2.2e-3)])
    figures = measured(tmp_path, outp=bump, outn=STILL, voc_p=STILL, voc_n=STILL)
    assert figures["cm_ripple_mv"] == pytest.approx(1.1, rel=1e-3)


def test_differential_ripple_is_no_common_mode(tmp_path):
    up = level(VCM, [(3.15e-6, 3.16e-6, 5e-3)])
    down = level(VCM, [(3.15e-6, 3.16e-6, -5e-3)])
    figures = measured(tmp_path, outp=up, outn=down, voc_p=up, voc_n=down)
    assert figures["cm_ripple_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("out_mv, aux_mv", [(1.2, 0.4), (0.4, 1.2)])
def test_larger_of_the_two_ripples(tmp_path, out_mv, aux_mv):
    out = level(VCM, [(3.15e-6, 3.16e-6, out_mv * 1e-3)])
    aux = level(VCM, [(3.65e-6, 3.66e-6, aux_mv * 1e-3)])
    figures = measured(tmp_path, outp=out, outn=out, voc_p=aux, voc_n=aux)
    assert figures["out_ripple_mv"] == pytest.approx(out_mv, rel=1e-3)
    assert figures["aux_ripple_mv"] == pytest.approx(aux_mv, rel=1e-3)
    assert figures["cm_ripple_mv"] == pytest.approx(1.2, rel=1e-3)


def test_ripple_outside_the_windows_does_not_count(tmp_path):
    # the output rings before 3.1 us and after 3.2 us, the auxiliary outputs before 3.6 us and after 3.7 us
    out = level(VCM, [(3.05e-6, 3.09e-6, 0.1), (3.21e-6, 3.25e-6, 0.1)])
    aux = level(VCM, [(3.55e-6, 3.59e-6, 0.1), (3.71e-6, 3.75e-6, 0.1)])
    figures = measured(tmp_path, outp=out, outn=out, voc_p=aux, voc_n=aux)
    assert figures["cm_ripple_mv"] == pytest.approx(0, abs=1e-6)


# error: the largest distance from vcm in the last 100 ns of track (3.4 to 3.5 us) and in mid-hold (3.7 to 3.8 us)

@pytest.mark.parametrize("offset, expected", [(0.051, 51.0), (0.049, 49.0), (-0.051, 51.0)])
def test_steady_error_either_side_of_50_mv(tmp_path, offset, expected):
    out = level(VCM + offset)
    figures = measured(tmp_path, outp=out, outn=out, voc_p=STILL, voc_n=STILL)
    assert figures["cm_error_mv"] == pytest.approx(expected, rel=1e-4)
    assert (figures["cm_error_mv"] <= 50) == (expected <= 50)


@pytest.mark.parametrize("track, hold", [(0.051, -0.020), (-0.020, 0.051), (0.020, -0.051), (-0.051, 0.020)])
def test_larger_error_of_track_and_hold(tmp_path, track, hold):
    out = level(VCM, [(3.3e-6, 3.6e-6, track), (3.6e-6, 3.9e-6, hold)])
    figures = measured(tmp_path, outp=out, outn=out, voc_p=STILL, voc_n=STILL)
    assert figures["cm_error_mv"] == pytest.approx(51.0, rel=1e-4)


def test_error_peak_inside_a_window_counts(tmp_path):
    # a 60 mV peak of 10 ns in mid-hold, the output at vcm otherwise
    out = level(VCM, [(3.75e-6, 3.76e-6, 0.060)])
    figures = measured(tmp_path, outp=out, outn=out, voc_p=STILL, voc_n=STILL)
    assert figures["cm_error_mv"] == pytest.approx(60.0, rel=1e-3)


def test_error_outside_the_windows_does_not_count(tmp_path):
    out = level(VCM, [(3.1e-6, 3.39e-6, 0.2), (3.51e-6, 3.69e-6, 0.2)])
    figures = measured(tmp_path, outp=out, outn=out, voc_p=STILL, voc_n=STILL)
    assert figures["cm_error_mv"] == pytest.approx(0, abs=1e-6)


# a run that cannot give the figures prints neither

def test_transient_ending_before_mid_hold_prints_no_figure(tmp_path):
    figures, _ = run(tmp_path, deck(outp=STILL, outn=STILL, voc_p=STILL, voc_n=STILL, stop="3.5u"))
    assert "cm_ripple_mv" not in figures and "cm_error_mv" not in figures


def test_missing_auxiliary_outputs_print_no_figure(tmp_path):
    figures, _ = run(tmp_path, deck(outp=STILL, outn=STILL, voc_p=STILL, voc_n=STILL, inner=("vocp", "vocn")))
    assert "cm_ripple_mv" not in figures and "cm_error_mv" not in figures


def test_bench_holds_the_measurement_once():
    text = BENCH.read_text()
    assert text.count(FIRST) == 1 and text.count(LAST) == 1
