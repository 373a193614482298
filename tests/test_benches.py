import re
from pathlib import Path

import pytest

from ortho_track.build import read_table
from ortho_track.primitives.capacitors import drawn_capacitance
from ortho_track.primitives.resistors import drawn_resistance

XSCHEM = Path(__file__).resolve().parent.parent / "xschem"


def cells(table):
    return {entry["name"]: entry for entry in read_table(table)}


def divisors(bench, pattern):
    return [float(value) for value in re.findall(pattern, (XSCHEM / bench).read_text())]


def test_resistor_bench_uses_drawn_values(kit, table):
    entries = cells(table)
    names = ["res_w1_l9p5_s2", "res_w1_l10p1_s3", "res_w1_l28p9_s20"]
    drawn = [drawn_resistance(kit, entries[name]["w"], entries[name]["length"], entries[name]["count"]) for name in names]
    assert divisors("tb_resistor.sch", r"let error\d = 100 \* \(r\d / ([0-9.]+) - 1\)") == pytest.approx(drawn, rel=1e-5)
    text = (XSCHEM / "tb_resistor.sch").read_text()
    assert [re.search(rf"primitives/{name}\.sym", text) is not None for name in names] == [True] * 3


def test_capacitor_bench_uses_drawn_values(kit, table):
    entries = cells(table)
    drawn = []
    for name in ["cap_u10p5_abba_baab", "cap_u12p9_ab_ba"]:
        values = drawn_capacitance(kit, entries[name]["unit"], entries[name]["assignment"], entries[name]["capacitors"])
        drawn += [values["A"], values["B"]]
    assert divisors("tb_capacitor.sch", r"let error = 100 \* \(c / ([0-9.e-]+) - 1\)") == pytest.approx(drawn, rel=1e-5)
