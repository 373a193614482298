import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sampled"


def post(script, folder):
    # no site packages and no PYTHONPATH, so numpy must come from the path that the script sets up
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    return subprocess.run([sys.executable, "-S", str(ROOT / "benches" / script), str(folder)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines())


def test_numpy_is_installed_into_deps():
    assert (ROOT / ".deps" / "numpy").is_dir()


@pytest.mark.parametrize("folder, wake_us, worst_run", [("wake_first", "3.750", "1"), ("wake_last", "3.000", "4")])
def test_wake_script_prints_the_worst_run(folder, wake_us, worst_run):
    result = post("wake.py", CASES / folder)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["wake_us"] == wake_us
    assert values["wake_worst_run"] == worst_run
    assert values["powerdown_na"] == "30.000"
    assert values["wake_us_hold_middle"] == ("1.000" if folder == "wake_first" else "3.000")


def test_wake_script_fails_on_a_missing_run(tmp_path):
    for name in ["track_start", "track_middle", "hold_start"]:
        shutil.copy(CASES / "wake_first" / f"wake_{name}.txt", tmp_path)
    result = post("wake.py", tmp_path)
    assert result.returncode == 1
    assert "wake_us" not in result.stdout


def test_sfdr_script_reads_both_runs(tmp_path):
    shutil.copy(CASES / "tone_h2_65.txt", tmp_path / "sfdr.txt")
    shutil.copy(CASES / "tone_h3_60p1.txt", tmp_path / "sfdr_balanced.txt")
    result = post("sfdr.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert float(values["sfdr_db"]) == pytest.approx(65.0, abs=0.5)
    assert float(values["sfdr_balanced_db"]) == pytest.approx(60.1, abs=0.01)


def test_sfdr_script_fails_without_the_balanced_run(tmp_path):
    shutil.copy(CASES / "tone_h2_65.txt", tmp_path / "sfdr.txt")
    assert post("sfdr.py", tmp_path).returncode == 1
