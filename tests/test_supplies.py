from pathlib import Path

import pytest

from ortho_track.supplies import SupplyError, main, merge_supplies

CASES = Path(__file__).resolve().parent / "cases" / "supplies"
FLAT = (CASES / "flat.spice").read_text()


def elements(text):
    return {line.split()[0]: line.split() for line in text.split("\n") if line[:1] and line[:1] in "XRC"}


def test_supply_pieces_join_and_their_network_goes():
    text, dropped = merge_supplies(FLAT, "cell")
    found = elements(text)
    assert dropped == {"resistors": 3, "capacitors": 1, "transistors": 1}
    assert found["X0"][1:5] == ["out", "in", "vss", "vss"]
    assert found["X1"][3:5] == ["vdd", "vdd"]
    assert "vss__" not in text and "vdd__" not in text


def test_signal_resistance_and_capacitance_stay():
    text, _ = merge_supplies(FLAT, "cell")
    found = elements(text)
    assert found["Rw3"] == ["Rw3", "out", "out__1", "12.5"]
    assert found["C0"] == ["C0", "out", "vss", "1.5f"]
    assert found["C1"] == ["C1", "vdd", "vss", "20f"]
    assert found["X3"][1:5] == ["in", "out__1", "vss", "rppd"] and "b=0" in found["X3"]


def test_a_transistor_with_one_terminal_off_the_supply_stays():
    text = FLAT.replace("X2 vss__label1xt4 vss vss__label1xt5", "X2 in vss vss__label1xt5")
    assert "X2" in elements(merge_supplies(text, "cell")[0])


@pytest.mark.parametrize("text, message", [
    pytest.param(FLAT.replace(".subckt cell", ".subckt other"), "0 subcircuits cell", id="no-cell"),
    pytest.param(FLAT + FLAT, "2 subcircuits cell", id="twice"),
    pytest.param(FLAT.replace(".subckt cell vdd vss", ".subckt cell vdd"), "no port vss", id="no-supply"),
    pytest.param(FLAT.replace(".ends", ""), "not closed", id="open"),
    pytest.param(FLAT.replace("Rw3 out out__1 12.5", "Rw3 out 12.5"), "no two nodes", id="short-resistor"),
    pytest.param(FLAT.replace("C0 out", "L0 out"), "not read", id="inductor"),
    pytest.param(FLAT.replace("X1 out in vdd__label2xt1 vdd sg13_hv_pmos w=4u l=1u", "X1 w=4u"),
                 "no terminal", id="garbled-device"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(SupplyError, match=message):
        merge_supplies(text, "cell")


def test_command_writes_and_fails(tmp_path, capsys):
    out = tmp_path / "out.spice"
    assert main([str(CASES / "flat.spice"), str(out), "--cell", "cell"]) == 0
    assert "Rw3" in out.read_text()
    assert main([str(tmp_path / "none.spice"), str(out), "--cell", "cell"]) == 1
    assert main([str(CASES / "flat.spice"), str(out), "--cell", "nokit"]) == 1
