from pathlib import Path

import numpy as np
import pytest

from ortho_track.sampled import (WAKE_RUNS, Wake, WakeError, WaveformError, held_differential, mid_hold_times,
                                 second_harmonic, sfdr, wake, wake_runs, worst_wake)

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

EN = 1e-6


def test_known_wake_time():
    settled, powerdown, final, common = wake(CASES / "wake_3p75.txt", EN)
    assert settled == pytest.approx(3.75e-6, abs=1e-12)
    assert powerdown == pytest.approx(12e-9)
    assert final == pytest.approx(50e-3)
    assert common == pytest.approx(-0.01)


def test_first_sample_after_the_last_one_outside_the_band():
    # the last sample outside the band is the one at 3.75 us, 4 samples after the first at 0.75 us
    times = np.arange(20) * 1e-6 + 0.75e-6
    assert times[3] == pytest.approx(3.75e-6)
    assert wake(CASES / "wake_3p75.txt", EN).wake + EN == pytest.approx(times[4], abs=1e-12)


@pytest.mark.parametrize("name, expected", [("wake_band_inside.txt", 1.75e-6), ("wake_band_outside.txt", 2.75e-6),
                                            ("wake_band_outside_late.txt", 6.75e-6)])
def test_band_edge(name, expected):
    assert wake(CASES / name, EN).wake == pytest.approx(expected, abs=1e-12)


def test_five_samples_in_the_band_at_the_end_pass():
    assert wake(CASES / "wake_settled_5.txt", EN).wake == pytest.approx(14.75e-6, abs=1e-12)


@pytest.mark.parametrize("name", ["wake_settled_4.txt", "wake_drifting.txt"])
def test_record_that_never_settles_fails(name):
    with pytest.raises(WakeError, match="in the band"):
        wake(CASES / name, EN)


def test_samples_before_en_do_not_count():
    # the sample at 1.75 us is 20 mV out; with en at 1.75 us it is not after en
    assert wake(CASES / "wake_first" / "wake_hold_middle.txt", 1.75e-6).wake == pytest.approx(1.0e-6, abs=1e-12)


def test_final_sample_1p9_mv_off_passes():
    assert wake(CASES / "wake_final_1p9.txt", EN).wake == pytest.approx(3.75e-6, abs=1e-12)


@pytest.mark.parametrize("name", ["wake_final_2p1.txt", "wake_common_51.txt", "wake_dead.txt", "wake_en_high.txt"])
def test_wrong_final_state_fails(name):
    with pytest.raises(WakeError):
        wake(CASES / name, EN)


def test_common_mode_49_mv_off_passes():
    assert wake(CASES / "wake_common_49.txt", EN).wake == pytest.approx(3.75e-6, abs=1e-12)


@pytest.mark.parametrize("en", [1.25e-6, 0.9e-6, 0.4e-6])
def test_en_at_another_time_than_the_record_fails(en):
    with pytest.raises(WakeError):
        wake(CASES / "wake_3p75.txt", en)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "wake_short.txt", "wake_ragged.txt", "tone_h2_65.txt",
                                  "wake_no_powerdown.txt"])
def test_bad_wake_file_fails(name):
    with pytest.raises(WaveformError):
        wake(CASES / name, EN)


@pytest.mark.parametrize("folder, slowest, wake_us, leakiest", [("wake_first", "track_start", 3.75, "hold_middle"),
                                                                  ("wake_last", "hold_middle", 3.0, "track_start")])
def test_worst_of_four_runs(folder, slowest, wake_us, leakiest):
    runs = wake_runs(CASES / folder)
    assert list(runs) == list(WAKE_RUNS)
    assert worst_wake(runs) == (slowest, leakiest)
    assert runs[slowest].wake == pytest.approx(wake_us * 1e-6, abs=1e-12)
    assert runs[leakiest].powerdown == pytest.approx(30e-9)
    quick = {name: run.wake for name, run in runs.items() if name != slowest}
    assert quick == pytest.approx({name: 2.75e-6 - WAKE_RUNS[name] for name in quick}, abs=1e-12)


def test_en_times_of_the_four_runs():
    assert WAKE_RUNS == {"track_start": 1.0e-6, "track_middle": 1.25e-6, "hold_start": 1.5e-6, "hold_middle": 1.75e-6}


def test_worst_of_no_runs_fails():
    with pytest.raises(WakeError):
        worst_wake({})


def test_missing_run_fails(tmp_path):
    for name in list(WAKE_RUNS)[:3]:
        (tmp_path / f"wake_{name}.txt").write_text((CASES / "wake_first" / f"wake_{name}.txt").read_text())
    with pytest.raises(WaveformError, match="hold_middle"):
        wake_runs(tmp_path)


def test_cut_run_fails(tmp_path):
    for name in WAKE_RUNS:
        text = (CASES / "wake_last" / f"wake_{name}.txt").read_text()
        if name == "hold_start":
            text = "\n".join(text.splitlines()[:-3]) + "\n"
        (tmp_path / f"wake_{name}.txt").write_text(text)
    with pytest.raises(WaveformError, match="ends"):
        wake_runs(tmp_path)


def test_ties_keep_the_first_run():
    runs = {"a": Wake(1e-6, 2e-9, 0.05, 0.0), "b": Wake(1e-6, 2e-9, 0.05, 0.0)}
    assert worst_wake(runs) == ("a", "a")
