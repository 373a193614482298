import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

PERIOD = 1e-6
MID_HOLD = 0.75e-6
TIME_TOLERANCE = 1e-12

SFDR_START = 5e-6
SFDR_SAMPLES = 128
SFDR_CYCLES = 13

# en rises at the start and the middle of a track phase and of a hold phase (clk falls at 500 ns)
WAKE_RUNS = {"track_start": 1.0e-6, "track_middle": 1.25e-6, "hold_start": 1.5e-6, "hold_middle": 1.75e-6}
WAKE_END = 20e-6
WAKE_BAND = 0.5e-3
WAKE_SETTLED = 5
WAKE_FINAL = 2e-3
WAKE_COMMON = 50e-3
EN_RISE = 10e-9
POWERDOWN_FROM = 0.2e-6
POWERDOWN_TO = 0.45e-6

# start-up runs and their end times; each ends 0.3 us into a hold phase
STARTUP_RUNS = {
    "ramp_held": 20.8e-6,
    "ramp_clocked": 5.8e-6,
    "wake_track_start": 7.8e-6,
    "wake_track_middle": 7.8e-6,
    "wake_hold_start": 7.8e-6,
    "wake_hold_middle": 7.8e-6,
}
STARTUP_TRACK = (0.4e-6, 0.3e-6)
STARTUP_HOLD = (0.1e-6, 0.0)


class WaveformError(ValueError):
    pass


class WakeError(ValueError):
    pass


class StartupError(ValueError):
    pass


# waveform files of ngspice's wrdata, one scale column and named vectors

def read_waveform(path, names):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")

    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise WaveformError(f"{path}: first column is {header[0]!r}, not time")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time not strictly rising")
    wave = {"time": data[:, 0]}
    wave.update({name: data[:, header.index(name.lower())] for name in names})
    return wave


def sample(wave, names, times):
    """Values at the given instants, each of which must be a row of the file."""
    time = wave["time"]
    index = np.searchsorted(time, np.asarray(times) - TIME_TOLERANCE)
    for at, row in zip(times, index):
        if row >= len(time):
            raise WaveformError(f"waveform ends at {time[-1] * 1e6:.3f} us, before {at * 1e6:.3f} us")
        if abs(time[row] - at) > TIME_TOLERANCE:
            raise WaveformError(f"no row at {at * 1e6:.3f} us")
    return {name: wave[name][index] for name in names}


def mid_hold_times(start, count):
    """Mid-hold instants of the count clock periods after start."""
    first = math.ceil((start - MID_HOLD) / PERIOD - 1e-9)
    return np.array([(first + k) * PERIOD + MID_HOLD for k in range(count)])


# distortion

def amplitudes(samples):
    count = len(samples)
    spectrum = 2 * np.abs(np.fft.rfft(samples)) / count
    spectrum[0] /= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def sfdr(samples, carrier=SFDR_CYCLES):
    """Carrier against the largest other bin, DC left out, in dB, with that bin. No window: the tone is coherent."""
    samples = np.asarray(samples, dtype=float)
    if math.gcd(len(samples), carrier) != 1:
        raise ValueError(f"{carrier} cycles in {len(samples)} samples is not coherent")
    spectrum = amplitudes(samples)
    spurs = spectrum.copy()
    spurs[0] = 0
    spurs[carrier] = 0
    worst = int(np.argmax(spurs))
    if spurs[worst] == 0:
        return math.inf, worst
    return float(20 * np.log10(spectrum[carrier] / spurs[worst])), worst


def second_harmonic(samples, carrier=SFDR_CYCLES):
    """Second harmonic over the carrier, signed: positive for V sin(x) + h V cos(2x) with h > 0."""
    spectrum = np.fft.rfft(np.asarray(samples, dtype=float))
    first, second = spectrum[carrier], spectrum[2 * carrier]
    if abs(first) == 0:
        raise ValueError("no carrier")
    return float(-np.real(second * np.conj(first) ** 2) / abs(first) ** 3)


def held_differential(path, start=SFDR_START, count=SFDR_SAMPLES):
    names = ["v(outp)", "v(outn)"]
    values = sample(read_waveform(path, names), names, mid_hold_times(start, count))
    return values["v(outp)"] - values["v(outn)"]


# wake-up

class Wake(NamedTuple):
    wake: float
    powerdown: float
    final: float
    common: float


def settled_index(differential, after):
    """First held sample after en from which every later one lies in the band around the last."""
    inside = np.abs(differential - differential[-1]) <= WAKE_BAND
    candidates = np.flatnonzero(after)
    if candidates.size == 0:
        raise WakeError("no held sample after en")
    outside = np.flatnonzero(after & ~inside)
    first = int(outside[-1]) + 1 if outside.size else int(candidates[0])
    if len(differential) - first < WAKE_SETTLED:
        raise WakeError(f"only {len(differential) - first} held samples in the band at the end of the record, "
                        f"{WAKE_SETTLED} needed")
    return first


def check_en(wave, en):
    time, level = wave["time"], wave["v(en)"]
    high = float(np.max(level))
    if high < 1.0:
        raise WakeError(f"en never rises (largest {high:.3f} V)")
    if not np.any(time < en) or np.any(level[time < en] > 0.1 * high):
        raise WakeError(f"en is not low before {en * 1e6:g} us")
    late = time >= en + EN_RISE
    if not np.any(late) or np.any(level[late] < 0.9 * high):
        raise WakeError(f"en is not high from {(en + EN_RISE) * 1e6:g} us on")


def wake(path, en):
    """Wake time in s from en, power-down supply current in A, final held sample and common mode in V."""
    names = ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(vcm)", "v(en)", "i(vdd)"]
    wave = read_waveform(path, names)
    if en <= POWERDOWN_TO:
        raise WakeError(f"en at {en * 1e6:g} us rises inside the power-down window")
    check_en(wave, en)

    # supply current with en low, before the first clock edge
    time = wave["time"]
    window = (time >= POWERDOWN_FROM - TIME_TOLERANCE) & (time <= POWERDOWN_TO + TIME_TOLERANCE)
    if np.count_nonzero(window) < 2 or time[window][0] > POWERDOWN_FROM + TIME_TOLERANCE \
            or time[window][-1] < POWERDOWN_TO - TIME_TOLERANCE:
        raise WaveformError(f"{path}: no rows from {POWERDOWN_FROM * 1e6:g} to {POWERDOWN_TO * 1e6:g} us")
    powerdown = -float(np.mean(wave["i(vdd)"][window]))

    times = mid_hold_times(0.0, int(round(WAKE_END / PERIOD)))
    values = sample(wave, names, times)
    differential = values["v(outp)"] - values["v(outn)"]
    final = differential[-1]
    wanted = values["v(inp)"][-1] - values["v(inn)"][-1]
    common = 0.5 * (values["v(outp)"][-1] + values["v(outn)"][-1]) - values["v(vcm)"][-1]
    if abs(final - wanted) > WAKE_FINAL:
        raise WakeError(f"final held sample {final * 1e3:.2f} mV, input {wanted * 1e3:.2f} mV")
    if abs(common) > WAKE_COMMON:
        raise WakeError(f"output common mode {common * 1e3:+.1f} mV from vcm")

    first = settled_index(differential, times > en + TIME_TOLERANCE)
    return Wake(float(times[first] - en), powerdown, float(final), float(common))


def worst_wake(runs):
    """Largest wake time and largest power-down current over named runs."""
    if not runs:
        raise WakeError("no wake run")
    slowest = max(runs, key=lambda name: runs[name].wake)
    leakiest = max(runs, key=lambda name: runs[name].powerdown)
    return slowest, leakiest


def wake_runs(folder, runs=WAKE_RUNS):
    """One Wake for each run, read from FOLDER/wake_NAME.txt with en at the given time."""
    folder = Path(folder)
    return {name: wake(folder / f"wake_{name}.txt", en) for name, en in runs.items()}


# start-up

class Startup(NamedTuple):
    residual: float
    common: float


def window(wave, start, end):
    time = wave["time"]
    inside = (time >= start - TIME_TOLERANCE) & (time <= end + TIME_TOLERANCE)
    if np.count_nonzero(inside) < 2 or time[inside][0] > start + TIME_TOLERANCE \
            or time[inside][-1] < end - TIME_TOLERANCE:
        raise WaveformError(f"no rows from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    return inside


def startup(path, end):
    """Residual offset in V, the track or hold average of larger magnitude, and the largest distance of the output
    common mode from vcm in the same windows, in the last track phase and the hold phase after it."""
    names = ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(vcm)"]
    wave = read_waveform(path, names)
    if wave["time"][-1] < end - TIME_TOLERANCE:
        raise WaveformError(f"{path}: waveform ends at {wave['time'][-1] * 1e6:.3f} us, before {end * 1e6:.3f} us")
    residual = wave["v(outp)"] - wave["v(outn)"] - wave["v(inp)"] + wave["v(inn)"]
    common = 0.5 * (wave["v(outp)"] + wave["v(outn)"]) - wave["v(vcm)"]

    averages, distances = [], []
    for before, after in (STARTUP_TRACK, STARTUP_HOLD):
        inside = window(wave, end - before, end - after)
        averages.append(float(np.mean(residual[inside])))
        distances.append(float(np.max(np.abs(common[inside]))))
    held = max(averages, key=abs)
    return Startup(held, max(distances))


def worst_startup(runs):
    """Run of the largest residual magnitude and run of the largest common-mode distance."""
    if not runs:
        raise StartupError("no start-up run")
    offset = max(runs, key=lambda name: abs(runs[name].residual))
    common = max(runs, key=lambda name: runs[name].common)
    return offset, common


def startup_runs(folder, runs=STARTUP_RUNS):
    """One Startup for each run, read from FOLDER/startup_NAME.txt, which must reach the run's end time."""
    folder = Path(folder)
    return {name: startup(folder / f"startup_{name}.txt", end) for name, end in runs.items()}
