import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sampled"


def post(script, *arguments):
    # no site packages and no PYTHONPATH, so numpy must come from the path that the script sets up
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    return subprocess.run([sys.executable, "-S", str(ROOT / "benches" / script), *map(str, arguments)], cwd=ROOT,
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
    adding = post("sfdr.py", "sfdr", tmp_path)
    balanced = post("sfdr.py", "sfdr_balanced", tmp_path)
    assert adding.returncode == 0, adding.stderr
    assert balanced.returncode == 0, balanced.stderr
    assert figures(adding.stdout) == {"sfdr_spur_bin": "26", "sfdr_db": "65.000"}
    assert figures(balanced.stdout) == {"sfdr_balanced_spur_bin": "39", "sfdr_balanced_db": "60.100"}


def test_sfdr_script_reads_the_file_of_its_run(tmp_path):
    # the two files swapped: each run must still read its own
    shutil.copy(CASES / "tone_h3_60p1.txt", tmp_path / "sfdr.txt")
    shutil.copy(CASES / "tone_h2_65.txt", tmp_path / "sfdr_balanced.txt")
    assert figures(post("sfdr.py", "sfdr", tmp_path).stdout)["sfdr_db"] == "60.100"
    assert figures(post("sfdr.py", "sfdr_balanced", tmp_path).stdout)["sfdr_balanced_db"] == "65.000"


def test_sfdr_script_fails_without_the_balanced_run(tmp_path):
    shutil.copy(CASES / "tone_h2_65.txt", tmp_path / "sfdr.txt")
    result = post("sfdr.py", "sfdr_balanced", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no waveform file" in result.stderr


def test_sfdr_script_fails_without_the_adding_run(tmp_path):
    shutil.copy(CASES / "tone_h3_60p1.txt", tmp_path / "sfdr_balanced.txt")
    result = post("sfdr.py", "sfdr", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_sfdr_script_fails_on_a_garbled_file(tmp_path):
    shutil.copy(CASES / "tone_garbled.txt", tmp_path / "sfdr.txt")
    result = post("sfdr.py", "sfdr", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


@pytest.mark.parametrize("arguments", [[], ["sfdr_reversed"], ["sfdr.txt"]])
def test_sfdr_script_refuses_an_unknown_run(tmp_path, arguments):
    shutil.copy(CASES / "tone_h2_65.txt", tmp_path / "sfdr.txt")
    result = post("sfdr.py", *arguments, tmp_path) if arguments else post("sfdr.py")
    assert result.returncode == 2
    assert result.stdout == ""
