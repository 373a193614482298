import copy
import math
from pathlib import Path

import pytest
import yaml

from ortho_track import datasheet
from scripts import load_script

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "cace" / "track_hold.yaml"
LIMITS = ROOT / "signoff" / "track_hold.limits.toml"
SYMBOL = ROOT / "xschem" / "track_hold" / "track_hold.sym"
CASES = ROOT / "tests" / "cases" / "datasheet"

templates = load_script(ROOT / "cace" / "make_templates.py", "make_templates")
narrow = load_script(ROOT / "cace" / "narrow.py", "narrow")
summary = load_script(ROOT / "cace" / "check_summary.py", "check_summary")
three_sigma = load_script(ROOT / "cace" / "scripts" / "three_sigma.py", "three_sigma")
sfdr_script = load_script(ROOT / "cace" / "scripts" / "sfdr.py", "cace_sfdr")
wake_script = load_script(ROOT / "cace" / "scripts" / "wake.py", "cace_wake")


@pytest.fixture
def sheet():
    return datasheet.read_sheet(SHEET)


def spec_of(sheet, name):
    return next(iter(sheet["parameters"][name]["spec"].values()))


# the datasheet against the lock

def test_datasheet_equals_the_locked_table(sheet):
    assert datasheet.compare(sheet, LIMITS, SYMBOL) == []


def test_command_line_passes_on_the_datasheet():
    assert datasheet.main([str(SHEET), str(LIMITS), "--symbol", str(SYMBOL)]) == 0


@pytest.mark.parametrize("name, side, value", [("offset", "maximum", 2.01), ("offset", "minimum", -1.99),
                                               ("unity_gain", "minimum", 19.99), ("supply", "maximum", 500.5),
                                               ("dc_gain", "minimum", 69)])
def test_a_changed_limit_fails(sheet, tmp_path, name, side, value):
    spec_of(sheet, name)[side]["value"] = value
    found = datasheet.compare(sheet, LIMITS)
    assert len(found) == 1 and found[0].startswith(f"{name}: {side}")
    path = tmp_path / "track_hold.yaml"
    path.write_text(yaml.safe_dump(sheet))
    assert datasheet.main([str(path), str(LIMITS)]) == 1


def test_a_changed_unit_fails(sheet):
    spec_of(sheet, "wake")["unit"] = "ms"
    assert datasheet.compare(sheet, LIMITS) == ["wake: unit 'ms', the lock has 'us'"]


def test_a_limit_of_any_counts_as_none(sheet):
    spec_of(sheet, "sfdr")["minimum"]["value"] = "any"
    assert datasheet.compare(sheet, LIMITS) == ["sfdr: no minimum, the lock has 60"]


def test_a_limit_that_the_lock_lacks_fails(sheet):
    spec_of(sheet, "noise")["maximum"]["value"] = 30
    assert datasheet.compare(sheet, LIMITS) == ["noise: maximum 30, the lock has none"]


def test_a_stretch_row_judged_and_a_binding_row_not_judged_fail(sheet):
    del spec_of(sheet, "dc_gain")["minimum"]["fail"]
    spec_of(sheet, "phase_margin")["minimum"]["fail"] = False
    found = datasheet.compare(sheet, LIMITS)
    assert found == ["phase_margin: minimum is not judged, the lock's row is a binding row",
                     "dc_gain: minimum is judged, the lock's row is a stretch row"]


def test_fewer_samples_fail(sheet):
    sheet["parameters"]["offset"]["conditions"]["iterations"]["maximum"] = 39
    assert datasheet.compare(sheet, LIMITS) == ["offset: 39 collated samples, the lock has 40"]


def test_samples_at_another_corner_fail(sheet):
    sheet["parameters"]["offset"]["conditions"]["corner"]["enumerate"] = ["slow"]
    assert datasheet.compare(sheet, LIMITS) == ["offset: samples at ['slow'], the lock's at ['tt']"]


def test_a_missing_and_an_extra_parameter_fail(sheet):
    sheet["parameters"]["gain"] = sheet["parameters"].pop("wake")
    assert datasheet.compare(sheet, LIMITS) == ["wake: not in the datasheet", "gain: not a row of the lock"]


def test_a_changed_corner_fails(sheet):
    sheet["corners"]["slow"]["vdd"] = 3.1
    sheet["corners"]["fast"]["res"] = "wcs"
    assert datasheet.compare(sheet, LIMITS) == ["corner slow: vdd 3.1, the lock has 3.0",
                                                "corner fast: res 'wcs', the lock has 'bcs'"]


def test_a_dropped_pin_fails(sheet):
    del sheet["pins"]["aux_gate_n"]
    assert datasheet.compare(sheet, LIMITS, SYMBOL) == ["pins ['aux_gate_n'] differ from the symbol's"]


def test_garbled_and_missing_datasheets_fail(tmp_path):
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("parameters: [unclosed\n")
    for path in (garbled, tmp_path / "absent.yaml"):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.read_sheet(path)
        assert datasheet.main([str(path), str(LIMITS)]) == 1


def test_a_lock_without_rows_fails(sheet, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.compare(sheet, limits)


# generated templates

def test_committed_templates_are_generated_from_the_benches():
    assert templates.main(["--check", "--out", str(ROOT / "cace")]) == 0


def test_corner_file_of_tt_by_hand():
    tt = templates.outputs()["corners/tt.spice"]
    assert tt.splitlines()[1:] == [".lib cornerMOShv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
                                   ".temp 27", ".param vdd=3.3 ibias=1e-05"]
    slow = templates.outputs()["corners/slow_mismatch.spice"]
    assert ".lib cornerRES.lib res_wcs_mismatch" in slow and ".param vdd=3 ibias=9e-06" in slow


def test_templates_write_base_units_and_include_the_dut():
    loop = templates.outputs()["templates/tb_th_loop.sch"]
    assert "unity_gain_mhz * 1e6" in loop and r".include CACE\{DUT_path\}" in loop
    assert "{track_hold.sym}" in loop and ".lib cornerMOShv.lib" not in loop and "vdd=3.3" not in loop
    offset = templates.outputs()["templates/tb_th_offset_mc.sch"]
    assert r".option seed=CACE\{iterations\}" in offset and "CACE\\{corner\\}_mismatch" in offset


def test_a_bench_without_its_figure_line_fails(tmp_path):
    spec = templates.TEMPLATES[0]
    text = (ROOT / "xschem" / f"{spec.bench}.sch").read_text().replace(spec.after, "")
    with pytest.raises(templates.TemplateError, match="occurs 0 times"):
        templates.template(text, spec)


def test_a_missing_bench_fails(tmp_path):
    with pytest.raises(templates.TemplateError, match="missing"):
        templates.outputs(benches=tmp_path)


def test_a_stale_template_is_found(tmp_path):
    assert templates.main(["--out", str(tmp_path)]) == 0
    (tmp_path / "templates" / "tb_th_loop.sch").write_text("old\n")
    assert templates.main(["--check", "--out", str(tmp_path)]) == 1


# narrowed copies

def test_narrowed_copy_keeps_the_named_parameters_at_one_corner():
    sheet = narrow.narrow(yaml.safe_load(SHEET.read_text()), ["unity_gain", "dc_gain"], ["tt"], None, "build/x")
    assert list(sheet["parameters"]) == ["unity_gain", "dc_gain"]
    assert sheet["default_conditions"]["corner"]["enumerate"] == ["tt"]
    assert sheet["paths"]["runs"] == "build/x/runs" and sheet["paths"]["documentation"] == "build/x/doc"


def test_narrowed_samples():
    sheet = narrow.narrow(yaml.safe_load(SHEET.read_text()), ["offset"], ["tt"], 3)
    assert sheet["parameters"]["offset"]["conditions"]["iterations"]["maximum"] == 3
    assert yaml.safe_load(SHEET.read_text())["parameters"]["offset"]["conditions"]["iterations"]["maximum"] == 40


@pytest.mark.parametrize("parameters, corners, samples, message", [
    (["gain"], None, None, "no parameter gain"), ([], None, None, "none named"),
    (["unity_gain"], ["nokit"], None, "no corner nokit"), (["offset"], None, 1, "no sigma"),
    (["offset"], ["slow"], None, "its own corners"),
])
def test_narrowing_refuses(parameters, corners, samples, message):
    with pytest.raises(narrow.NarrowError, match=message):
        narrow.narrow(yaml.safe_load(SHEET.read_text()), parameters, corners, samples)


# CACE summaries

def test_summary_of_the_loop_rows_is_met():
    assert summary.check((CASES / "summary_loop_tt.md").read_text(), ["unity_gain", "phase_margin", "dc_gain"]) == []
    assert summary.main([str(CASES / "summary_loop_tt.md"), "unity_gain", "phase_margin", "dc_gain"]) == 0


def test_a_failed_and_an_absent_result_are_not_met():
    text = (CASES / "summary_phase_fail.md").read_text()
    assert summary.check(text, ["unity_gain", "phase_margin", "noise"]) == ["phase_margin: Fail", "noise: not in the summary"]
    assert summary.main([str(CASES / "summary_phase_fail.md"), "phase_margin"]) == 1


@pytest.mark.parametrize("name", ["summary_no_header.md", "summary_short_row.md", "summary_twice.md", "absent.md"])
def test_garbled_summaries_fail(name):
    assert summary.main([str(CASES / name), "unity_gain"]) == 1


# postprocessing scripts

def test_three_sigma_by_hand():
    got = three_sigma.postprocess({"residual": [1.0, 2.0, 3.0]}, {})
    assert got["residual_3sigma"] == pytest.approx([-1.0, 5.0])
    assert got["residual_mean"] == [2.0] and got["residual_sigma"] == [1.0]


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan]])
def test_three_sigma_refuses_too_few_or_nan(values):
    with pytest.raises(ValueError):
        three_sigma.postprocess({"residual": values}, {})


def test_cace_sfdr_script_agrees_with_the_post_script(tmp_path):
    sampled = ROOT / "tests" / "cases" / "sampled"
    (tmp_path / "sfdr.txt").write_text((sampled / "tone_h3_60p1.txt").read_text())
    got = sfdr_script.postprocess({}, {"simpath": str(tmp_path)})
    assert got["sfdr"][0] == pytest.approx(60.1, abs=0.01) and "sfdr_balanced" not in got
    assert max(got["spectrum_db"]) == 0.0 and len(got["bin"]) == len(got["spectrum_db"]) == 64


def test_cace_wake_script_takes_the_worst_run():
    got = wake_script.postprocess({}, {"simpath": str(ROOT / "tests" / "cases" / "sampled" / "wake_first")})
    assert got["wake"][0] == pytest.approx(3.75e-6) and got["powerdown"][0] == pytest.approx(30e-9)


def test_cace_scripts_fail_without_their_files(tmp_path):
    with pytest.raises(Exception):
        sfdr_script.postprocess({}, {"simpath": str(tmp_path)})
    with pytest.raises(Exception):
        wake_script.postprocess({}, {"simpath": str(tmp_path)})
