from pathlib import Path

import pytest

from ortho_track.corners import CornerError, read_corners

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "corners"


def test_sections_and_conditions():
    typical, slow = read_corners(CASES / "two_corners.toml")
    assert (typical.name, typical.mos, typical.res, typical.cap) == ("tt", "mos_tt", "res_typ", "cap_typ")
    assert (typical.vdd, typical.temp, typical.ibias) == (3.3, 27, 10e-6)
    assert (slow.name, slow.mos, slow.res, slow.cap) == ("slow", "mos_ss", "res_wcs", "cap_bcs")
    assert (slow.vdd, slow.temp, slow.ibias) == (3.0, 125, 9e-6)


def test_locked_table_of_the_block():
    corners = read_corners(ROOT / "signoff" / "track_hold.limits.toml")
    assert [(c.name, c.mos, c.res, c.cap, c.vdd, c.temp, c.ibias) for c in corners] == [
        ("tt", "mos_tt", "res_typ", "cap_typ", 3.3, 27, 10e-6),
        ("slow", "mos_ss", "res_wcs", "cap_wcs", 3.0, 125, 9e-6),
        ("fast", "mos_ff", "res_bcs", "cap_bcs", 3.6, -40, 11e-6),
    ]


@pytest.mark.parametrize("case", ["no_vdd", "vdd_word", "no_ibias", "named_twice", "garbled", "no_corner"])
def test_bad_table_fails(case):
    with pytest.raises(CornerError):
        read_corners(CASES / f"{case}.toml")


def test_missing_table_fails():
    with pytest.raises(CornerError):
        read_corners(CASES / "absent.toml")
