from pathlib import Path

import pytest

from ortho_track.build import read_table
from ortho_track.geometry import Drawing
from ortho_track.kit import load_kit
from scripts import load_script

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "layout" / "primitives.toml"
SCRIPT = ROOT / "xschem" / "make_schematics.py"
SCHEMATICS = ROOT / "xschem" / "primitives"


def pytest_generate_tests(metafunc):
    # one case for every [[cell]] of the table
    if "entry" in metafunc.fixturenames:
        entries = read_table(TABLE)
        metafunc.parametrize("entry", entries, ids=[entry["name"] for entry in entries])


@pytest.fixture(scope="session")
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture
def drawing(kit):
    return Drawing(kit)


@pytest.fixture(scope="session")
def table():
    return TABLE


@pytest.fixture(scope="session")
def committed():
    return SCHEMATICS


@pytest.fixture(scope="session")
def schematics():
    return load_script(SCRIPT)
