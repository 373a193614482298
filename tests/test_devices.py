import pytest

from ortho_track.devices import DeviceError, check_mos, place_mos

BAD_SIZES = [
    pytest.param("nmos", 0.295, 0.45, 1, "0.295", id="nmos-w-just-below-min"),
    pytest.param("nmos", 0.29, 0.45, 1, "below the kit's minimum of 0.3", id="nmos-w-below-min"),
    pytest.param("pmos", 0.29, 0.40, 1, "below the kit's minimum of 0.3", id="pmos-w-below-min"),
    pytest.param("nmos", 10.005, 0.45, 1, "above the kit's maximum of 10", id="nmos-w-above-max"),
    pytest.param("nmos", 0.30, 0.445, 1, "L 0.445 um is below the kit's minimum of 0.45", id="nmos-l-below-min"),
    pytest.param("pmos", 0.30, 0.395, 1, "L 0.395 um is below the kit's minimum of 0.4", id="pmos-l-below-min"),
    pytest.param("nmos", 0.30, 10.005, 1, "above the kit's maximum of 10", id="nmos-l-above-max"),
    pytest.param("pmos", 0.30, 10.005, 1, "above the kit's maximum of 10", id="pmos-l-above-max"),
    pytest.param("nmos", 0.55, 0.45, 2, "not a multiple of 10 nm", id="finger-off-step"),
    pytest.param("nmos", 0.302, 0.45, 1, "off the 0.005 um grid", id="w-off-grid"),
    pytest.param("nmos", 1.0, 0.45, 3, "off the 0.005 um grid", id="finger-off-grid"),
    pytest.param("x", 1.0, 0.45, 1, "kind 'x'", id="unknown-kind"),
    pytest.param("nmos", 1.0, 0.45, 0, "finger count 0", id="no-finger"),
    pytest.param("nmos", 1.0, 0.45, 1.5, "finger count 1.5", id="half-finger"),
]

GOOD_SIZES = [
    pytest.param("nmos", 0.30, 0.45, 1, id="nmos-min"),
    pytest.param("pmos", 0.30, 0.40, 1, id="pmos-min"),
    pytest.param("nmos", 10.0, 10.0, 1, id="nmos-max"),
    pytest.param("pmos", 10.0, 10.0, 1, id="pmos-max"),
    pytest.param("nmos", 0.60, 0.45, 2, id="nmos-two-min-fingers"),
]


@pytest.mark.parametrize("kind, w, l, ng, message", BAD_SIZES)
def test_bad_size_rejected(kit, kind, w, l, ng, message):
    with pytest.raises(DeviceError, match=message):
        check_mos(kit, kind, w, l, ng)


@pytest.mark.parametrize("kind, w, l, ng, message", BAD_SIZES)
def test_bad_size_draws_nothing(drawing, kind, w, l, ng, message):
    before = len(list(drawing.layout.each_cell()))
    with pytest.raises(DeviceError):
        place_mos(drawing, kind, w, l, ng)
    assert len(list(drawing.layout.each_cell())) == before


@pytest.mark.parametrize("kind, w, l, ng", GOOD_SIZES)
def test_good_size_accepted(kit, kind, w, l, ng):
    size = check_mos(kit, kind, w, l, ng)
    assert size.finger == pytest.approx(w / ng)


def test_finger_rule_before_min_width(kit):
    with pytest.raises(DeviceError) as error:
        check_mos(kit, "nmos", 0.55, 0.45, 2)
    assert "10 nm" in str(error.value)
    assert "minimum" not in str(error.value)


def test_place_mos(drawing):
    size, cell = place_mos(drawing, "nmos", 0.6, 0.45, 2)
    assert size.model == "sg13_hv_nmos"
    assert size.params() == {"w": "0.6u", "l": "0.45u", "ng": "2"}
    assert size.spice() == "w=0.6u l=0.45u ng=2"
    assert cell.is_pcell_variant()
    assert not cell.dbbox().empty()
    assert len(list(drawing.layout.each_cell())) == 1
