import shutil
from pathlib import Path

import pytest

from ortho_track import substitute
from ortho_track.substitute import SubstituteError

CASES = Path(__file__).resolve().parent / "cases" / "substitute"
BLOCK = (CASES / "block.spice").read_text()


def built(folder=CASES / "extracted"):
    cells = substitute.used_cells(BLOCK, substitute.table_cells(CASES / "table.toml"))
    return substitute.substitute(BLOCK, cells, folder)


def body(text, name):
    lines = substitute.logical_lines(text)
    first, last, _ = substitute.subckts(lines)[name]
    return lines[first:last]


def test_cells_of_the_table_in_the_netlist():
    assert substitute.used_cells(BLOCK, substitute.table_cells(CASES / "table.toml")) == ["res_a", "cap_a"]


def test_extracted_cells_replace_the_schematics():
    text = built()
    assert "X0 a__t b vss rppd l=10u w=1u b=0 postsim=1" in body(text, "res_a")
    assert "XR1 a b vss rppd w=1u l=10u m=1 b=0" not in text
    assert body(text, "th_stage1") == body(BLOCK, "th_stage1")
    assert body(text, "blk")[0] == ".subckt blk vdd vss inp outp outn"


def test_untied_substrate_goes_to_vss():
    lines = body(built(), "cap_a")
    assert "Cw1 a_top vss 8.9e-15" in lines
    assert "untied_substrate" not in "\n".join(lines)
    assert not any(line.startswith(("Cw2", "Rfloat0", "Rsubstrate")) for line in lines)
    # other floating nets keep their own ties
    assert "Rfloat0 net_0 0 1e15" in body(built(), "res_a")


def test_missing_extracted_netlist_fails(tmp_path):
    shutil.copy(CASES / "extracted" / "res_a.spice", tmp_path)
    with pytest.raises(SubstituteError, match="no extracted netlist of cap_a"):
        built(tmp_path)


def test_other_ports_fail(tmp_path):
    shutil.copytree(CASES / "extracted", tmp_path, dirs_exist_ok=True)
    path = tmp_path / "cap_a.spice"
    path.write_text(path.read_text().replace("b_top b_bottom vss", "b_bottom b_top vss"))
    with pytest.raises(SubstituteError, match="differ"):
        built(tmp_path)


def test_garbled_extracted_netlist_fails(tmp_path):
    shutil.copytree(CASES / "extracted", tmp_path, dirs_exist_ok=True)
    path = tmp_path / "res_a.spice"
    intact = path.read_text()
    path.write_text(intact.replace(".ends res_a\n", ""))
    with pytest.raises(SubstituteError, match="no .ends"):
        built(tmp_path)
    path.write_text(intact.replace("res_a", "res_b"))
    with pytest.raises(SubstituteError, match="no subcircuit res_a"):
        built(tmp_path)


def test_cell_not_in_netlist_fails():
    with pytest.raises(SubstituteError, match="tgate_unused"):
        substitute.substitute(BLOCK, ["tgate_unused"], CASES / "extracted")


def test_halved_main_pairs():
    text = substitute.halve_main_pairs(BLOCK, stage="th_stage1")
    assert sum("w=8u l=1u" in line for line in text.splitlines()) == 4
    assert "XM3p out g3p s vss sg13_hv_nmos w=16u" in text
    with pytest.raises(SubstituteError, match="add up to 48 um"):
        substitute.halve_main_pairs(BLOCK.replace("XM2n out g2n", "XM2n out g3p"))
    with pytest.raises(SubstituteError, match="no subcircuit th_stage1"):
        substitute.halve_main_pairs(BLOCK.replace("th_stage1", "stage"))


def test_halved_extracted_stage():
    text = substitute.substitute(BLOCK, ["th_stage1"], CASES / "extracted")
    halved = substitute.halve_main_pairs(text)
    assert sum(" w=2u l=1u" in line for line in halved.splitlines()) == 16
    assert sum(" w=4u l=1u" in line for line in halved.splitlines()) == 5
    assert "Cw0 g1p out 4.7e-16" in halved
    assert "X0 out g1p__label6xt3 s1p vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=2u l=1u" in halved


def test_halving_needs_a_width_in_um():
    with pytest.raises(SubstituteError, match="gives no W in um"):
        substitute.halve_main_pairs(BLOCK.replace("XM1n out g1n s1n vss sg13_hv_nmos w=16u",
                                                  "XM1n out g1n s1n vss sg13_hv_nmos w=16e-6"))


def test_wiring_allowance():
    text = substitute.add_wiring(BLOCK, [("outp", 40e-15), ("mid", 2e-14)], block="blk")
    lines = body(text, "blk")
    assert lines[-3:] == ["Cwire_outp outp vss 4e-14", "Cwire_mid mid vss 2e-14", ".ends"]
    with pytest.raises(SubstituteError, match="no net lost"):
        substitute.add_wiring(BLOCK, [("lost", 1e-15)], block="blk")
    with pytest.raises(SubstituteError, match="positive capacitance"):
        substitute.add_wiring(BLOCK, [("outp", 0.0)], block="blk")
    with pytest.raises(SubstituteError, match="no subcircuit track_hold"):
        substitute.add_wiring(BLOCK, [("outp", 1e-15)])


@pytest.mark.parametrize("text", ["outp", "=1e-15", "outp=big", "outp="])
def test_garbled_wiring_argument(text):
    with pytest.raises(Exception, match="NET=FARAD"):
        substitute.wiring_argument(text)


def test_command_line(tmp_path, capsys):
    out, halved = tmp_path / "block.spice", tmp_path / "halved.spice"
    assert substitute.main(["build", str(CASES / "block.spice"), "--table", str(CASES / "table.toml"),
                            "--extracted", str(CASES / "extracted"), "--out", str(out),
                            "--halved", str(halved)]) == 0
    assert "postsim=1" in out.read_text() and "w=8u" in halved.read_text()
    assert substitute.main(["build", str(CASES / "block.spice"), "--table", str(CASES / "table.toml"),
                            "--extracted", str(tmp_path), "--out", str(out)]) == 1
    assert "no extracted netlist of res_a" in capsys.readouterr().err


# comparison with the schematic

def values(**changes):
    table = substitute.read_values(CASES / "values" / "schematic.csv")
    table.update(changes)
    return table


def halved(mhz):
    return {("unity_gain", "slow"): mhz}


def test_compare_passes_with_the_spare():
    lines, misses = substitute.compare(values(), values(), halved(19.19))
    assert misses == []
    assert any(line.split()[:4] == ["main_cm_phase_margin", "fast", "65.80", "65.80"] for line in lines)


@pytest.mark.parametrize("row", ["main_cm_phase_margin", "aux_cm_phase_margin"])
def test_margin_just_below_the_spare(row):
    at_spare = values() | {(row, "fast"): 60.0}
    assert substitute.compare(values(), at_spare, halved(19.19))[1] == []
    below = values() | {(row, "fast"): 59.99}
    misses = substitute.compare(values(), below, halved(19.19))[1]
    assert misses == [f"{row} at fast: 59.99 deg, below 60 deg"]


def test_margins_missed_in_either_loop_are_all_listed():
    both = values() | {("main_cm_phase_margin", "tt"): 53.9, ("aux_cm_phase_margin", "slow"): 58.0}
    misses = substitute.compare(values(), both, halved(19.19))[1]
    assert [miss.split(":")[0] for miss in misses] == ["main_cm_phase_margin at tt", "aux_cm_phase_margin at slow"]


def test_crossover_window():
    assert substitute.compare(values(), values() | {("unity_gain", "slow"): 20.0}, halved(19.99))[1] == []
    low = substitute.compare(values(), values() | {("unity_gain", "slow"): 19.99}, halved(19.19))[1]
    assert low == ["unity_gain at slow: 19.99 MHz, below 20 MHz"]
    uncaught = substitute.compare(values(), values(), halved(20.0))[1]
    assert len(uncaught) == 1 and "would not be caught" in uncaught[0]


def test_missing_or_garbled_values_fail(tmp_path):
    short = values()
    del short[("aux_cm_phase_margin", "tt")]
    with pytest.raises(SubstituteError, match="aux_cm_phase_margin at tt"):
        substitute.compare(values(), short, halved(19.19))
    with pytest.raises(SubstituteError, match="W of M1 and M2 halved"):
        substitute.compare(values(), values(), {})
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\nunity_gain,slow,n/a,MHz,schematic\n")
    with pytest.raises(SubstituteError, match="line 2"):
        substitute.read_values(garbled)
    garbled.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SubstituteError, match="no value"):
        substitute.read_values(garbled)
    with pytest.raises(SubstituteError):
        substitute.read_values(tmp_path / "absent.csv")


def test_compare_command_fails_on_a_miss(tmp_path, capsys):
    schematic = CASES / "values" / "schematic.csv"
    cells = tmp_path / "cells.csv"
    cells.write_text(schematic.read_text().replace("main_cm_phase_margin,fast,65.8", "main_cm_phase_margin,fast,53.9"))
    assert substitute.main(["compare", str(schematic), str(schematic), str(CASES / "values" / "halved.csv")]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("EXTRACTED CELLS PASS")
    assert substitute.main(["compare", str(schematic), str(cells), str(CASES / "values" / "halved.csv")]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[-2] == "MISS  main_cm_phase_margin at fast: 53.90 deg, below 60 deg"
    assert out[-1].startswith("EXTRACTED CELLS MISS")
