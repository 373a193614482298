"""The start-up bench's measurement on waveforms written in ngspice's wrdata format, whose figures are known by
hand, and the bench's runs against the script's table."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ortho_track.sampled import (STARTUP_RUNS, StartupError, WaveformError, startup, startup_runs,
                                 worst_startup)

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "xschem" / "tb_th_startup.sch"
VCM = 1.65
END = 7.8e-6
STEP = 1e-9


def write(path, end=END, residual=(), common=(), vin=0.05):
    """A record on a 1 ns grid up to end: inp - inn is vin, outp - outn is vin plus the residual, and the outputs'
    common mode is vcm plus common; residual and common are lists of (start, stop, value) steps."""
    time = np.arange(0.0, end + STEP / 2, STEP)
    error = np.zeros_like(time)
    shift = np.zeros_like(time)
    for start, stop, value in residual:
        error[(time >= start - STEP / 4) & (time <= stop + STEP / 4)] = value
    for start, stop, value in common:
        shift[(time >= start - STEP / 4) & (time <= stop + STEP / 4)] = value
    inp, inn = VCM + vin / 2, VCM - vin / 2
    outp = VCM + shift + (vin + error) / 2
    outn = VCM + shift - (vin + error) / 2
    rows = ["time v(outp) v(outn) v(inp) v(inn) v(vcm)"]
    rows += [f"{t:.9e} {p:.9e} {n:.9e} {inp:.9e} {inn:.9e} {VCM:.9e}" for t, p, n in zip(time, outp, outn)]
    path.write_text("\n".join(rows) + "\n")
    return path


TRACK = (END - 0.4e-6, END - 0.3e-6)
HOLD = (END - 0.1e-6, END)


def test_larger_window_sets_the_residual(tmp_path):
    path = write(tmp_path / "a.txt", residual=[(*TRACK, 1.0e-3), (*HOLD, -1.5e-3)])
    run = startup(path, END)
    assert run.residual == pytest.approx(-1.5e-3, abs=1e-9)
    path = write(tmp_path / "b.txt", residual=[(*TRACK, -1.9e-3), (*HOLD, 0.5e-3)])
    assert startup(path, END).residual == pytest.approx(-1.9e-3, abs=1e-9)


def test_residual_is_the_window_average(tmp_path):
    # 3 mV over the first half of the track window only: 1.5 mV on average, from 51 of 101 rows
    half = TRACK[0] + 0.05e-6
    path = write(tmp_path / "a.txt", residual=[(TRACK[0], half, 3e-3)])
    assert startup(path, END).residual == pytest.approx(3e-3 * 51 / 101, rel=1e-6)


def test_steps_outside_the_windows_do_not_count(tmp_path):
    path = write(tmp_path / "a.txt", residual=[(TRACK[0] - 50e-9, TRACK[0] - 2e-9, 30e-3),
                                              (TRACK[1] + 2e-9, HOLD[0] - 2e-9, 30e-3)],
                 common=[(TRACK[1] + 2e-9, HOLD[0] - 2e-9, 0.4)])
    run = startup(path, END)
    assert run.residual == pytest.approx(0.0, abs=1e-9)
    assert run.common == pytest.approx(0.0, abs=1e-9)


def test_common_mode_is_the_largest_distance_either_sign(tmp_path):
    path = write(tmp_path / "a.txt", common=[(HOLD[0] + 20e-9, HOLD[0] + 30e-9, -0.051), (*TRACK, 0.049)])
    assert startup(path, END).common == pytest.approx(0.051, abs=1e-9)
    path = write(tmp_path / "b.txt", common=[(HOLD[0] + 20e-9, HOLD[0] + 30e-9, 0.049), (*TRACK, -0.051)])
    assert startup(path, END).common == pytest.approx(0.051, abs=1e-9)


def test_input_is_taken_off(tmp_path):
    path = write(tmp_path / "a.txt", vin=0.05, residual=[(*TRACK, 0.4e-3), (*HOLD, 0.4e-3)])
    assert startup(path, END).residual == pytest.approx(0.4e-3, abs=1e-9)


def test_record_that_ends_early_fails(tmp_path):
    path = write(tmp_path / "a.txt", end=END - 0.05e-6)
    with pytest.raises(WaveformError, match="before"):
        startup(path, END)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(WaveformError):
        startup(tmp_path / "none.txt", END)
    path = write(tmp_path / "a.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        startup(path, END)
    path.write_text("time v(outp) v(outn)\n0 1 1\n1e-9 1 1\n")
    with pytest.raises(WaveformError, match="no column"):
        startup(path, END)


@pytest.mark.parametrize("first, second", [(1.0e-3, -3.0e-3), (-3.0e-3, 1.0e-3)])
def test_worst_run_either_order(tmp_path, first, second):
    runs = {"one": startup(write(tmp_path / "one.txt", residual=[(*HOLD, first)], common=[(*TRACK, 0.01)]), END),
            "two": startup(write(tmp_path / "two.txt", residual=[(*HOLD, second)], common=[(*TRACK, 0.02)]), END)}
    offset, common = worst_startup(runs)
    assert offset == ("two" if abs(second) > abs(first) else "one")
    assert common == "two"
    runs = {"one": runs["two"], "two": runs["one"]}
    offset, common = worst_startup(runs)
    assert offset == ("one" if abs(second) > abs(first) else "two")
    assert common == "one"


def test_no_run_fails():
    with pytest.raises(StartupError):
        worst_startup({})


def records(folder, bad=None):
    for name, end in STARTUP_RUNS.items():
        value = 25e-3 if name == bad else 0.3e-3
        write(folder / f"startup_{name}.txt", end=end, residual=[(end - 0.1e-6, end, value)],
              common=[(end - 0.4e-6, end - 0.3e-6, 0.002)])


def test_script_prints_the_worst_run(tmp_path):
    records(tmp_path, bad="wake_hold_start")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "startup.py"), str(tmp_path)], capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert values["residual_mv"] == "25.000"
    assert values["residual_worst_run"] == str(list(STARTUP_RUNS).index("wake_hold_start") + 1)
    assert values["cm_error_mv"] == "2.00"
    assert values["residual_mv_ramp_held"] == "0.300"


def test_script_fails_on_a_missing_run(tmp_path):
    records(tmp_path)
    (tmp_path / "startup_ramp_clocked.txt").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "startup.py"), str(tmp_path)], capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 1
    assert "residual_mv" not in done.stdout


def test_every_run_of_the_bench_is_read_up_to_its_end():
    text = BENCH.read_text()
    found = re.findall(r"tran 1n (\S+)u 0 [12]n uic\nlinearize [^\n]*\nwrdata startup_(\w+)\.txt", text)
    assert {name: float(stop) * 1e-6 for stop, name in found} == pytest.approx(STARTUP_RUNS)
    assert len(found) == len(STARTUP_RUNS)
