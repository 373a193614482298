from pathlib import Path

import numpy as np
import pytest

from ortho_track.sampled import (WakeError, WaveformError, held_differential, mid_hold_times, second_harmonic, sfdr,
                                 wake)

CASES = Path(__file__).resolve().parent / "cases" / "sampled"


def measured(name):
    return sfdr(held_differential(CASES / name))


# distortion

def test_mid_hold_instants():
    times = mid_hold_times(5e-6, 128)
    assert times[0] == pytest.approx(5.75e-6, abs=1e-15)
    assert times[-1] == pytest.approx(132.75e-6, abs=1e-15)


def test_second_harmonic_read_back():
    value, spur = measured("tone_h2_65.txt")
    assert spur == 26
    assert value == pytest.approx(65.0, abs=0.5)


@pytest.mark.parametrize("name, expected", [("tone_h3_60p1.txt", 60.1), ("tone_h3_59p9.txt", 59.9)])
def test_spur_either_side_of_60_db(name, expected):
    value, spur = measured(name)
    assert spur == 39
    assert value == pytest.approx(expected, abs=0.01)
    assert (value >= 60) == (expected >= 60)


@pytest.mark.parametrize("name, bin_", [("tone_h2_62_h3_66.txt", 26), ("tone_h2_66_h3_62.txt", 39)])
def test_larger_of_two_spurs(name, bin_):
    value, spur = measured(name)
    assert spur == bin_
    assert value == pytest.approx(62.0, abs=0.01)


@pytest.mark.parametrize("start, sign", [(0.0, 1), (0.3, 1), (2.0, 1), (0.0, -1), (1.1, -1)])
def test_signed_second_harmonic_at_any_start_phase(start, sign):
    phase = 2 * np.pi * 13 * np.arange(128) / 128 + start
    wave = 0.1 * np.sin(phase) + sign * 6.9e-4 * 0.1 * np.cos(2 * phase) + 2e-5 * np.sin(3 * phase)
    assert second_harmonic(wave) == pytest.approx(sign * 6.9e-4, rel=1e-6)


def test_second_harmonic_of_a_case_file():
    assert abs(second_harmonic(held_differential(CASES / "tone_h2_65.txt"))) == pytest.approx(10 ** (-65 / 20), rel=1e-6)


def test_offset_is_no_spur():
    phase = 2 * np.pi * np.arange(128) / 128
    assert sfdr(0.1 * np.sin(13 * phase) + 0.05)[0] > 150


def test_incoherent_record_is_refused():
    with pytest.raises(ValueError):
        sfdr(np.zeros(130))


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "tone_short.txt", "tone_garbled.txt", "wake_ragged.txt"])
def test_bad_tone_file_fails(name):
    with pytest.raises(WaveformError):
        held_differential(CASES / name)


# wake-up

def test_known_wake_time():
    settled, powerdown, final, common = wake(CASES / "wake_2p75.txt")
    assert settled == pytest.approx(2.75e-6, abs=1e-12)
    assert powerdown == pytest.approx(12e-9)
    assert final == pytest.approx(50e-3)
    assert common == pytest.approx(-0.01)


@pytest.mark.parametrize("name, expected", [("wake_band_inside.txt", 0.75e-6), ("wake_band_outside.txt", 1.75e-6)])
def test_band_edge(name, expected):
    assert wake(CASES / name)[0] == pytest.approx(expected, abs=1e-12)


def test_final_sample_1p9_mv_off_passes():
    assert wake(CASES / "wake_final_1p9.txt")[0] == pytest.approx(2.75e-6, abs=1e-12)


@pytest.mark.parametrize("name", ["wake_final_2p1.txt", "wake_common_51.txt", "wake_dead.txt", "wake_en_high.txt"])
def test_wrong_final_state_fails(name):
    with pytest.raises(WakeError):
        wake(CASES / name)


def test_common_mode_49_mv_off_passes():
    assert wake(CASES / "wake_common_49.txt")[0] == pytest.approx(2.75e-6, abs=1e-12)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "wake_short.txt", "wake_ragged.txt", "tone_h2_65.txt",
                                  "wake_no_powerdown.txt"])
def test_bad_wake_file_fails(name):
    with pytest.raises(WaveformError):
        wake(CASES / name)
