from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VCM = 1.65
PEAK = 0.1
PERIOD = 1e-6
MID_HOLD = 0.75e-6


def write(name, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


# held tones: one row at each mid-hold instant from 5.75 us on

def tone(spurs, count=128):
    phase = 2 * np.pi * np.arange(count) / 128
    wave = PEAK * np.sin(13 * phase) + 2e-3
    for harmonic, dbc in spurs:
        wave += PEAK * 10 ** (-dbc / 20) * np.cos(13 * harmonic * phase)
    times = 5.75e-6 + PERIOD * np.arange(count)
    return [(t, VCM + d / 2, VCM - d / 2) for t, d in zip(times, wave)]


SFDR_HEADER = ["time", "v(outp)", "v(outn)"]
write("tone_h2_65.txt", SFDR_HEADER, tone([(2, 65.0)]))
write("tone_h3_60p1.txt", SFDR_HEADER, tone([(3, 60.1)]))
write("tone_h3_59p9.txt", SFDR_HEADER, tone([(3, 59.9)]))
write("tone_h2_62_h3_66.txt", SFDR_HEADER, tone([(2, 62.0), (3, 66.0)]))
write("tone_h2_66_h3_62.txt", SFDR_HEADER, tone([(2, 66.0), (3, 62.0)]))
write("tone_short.txt", SFDR_HEADER, tone([(2, 65.0)], count=127))
rows = tone([(2, 65.0)])
text = [" ".join(SFDR_HEADER)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
fields = text[40].split()
text[40] = " ".join([fields[0], "1.6#5e+00", fields[2]])
(HERE / "tone_garbled.txt").write_text("\n".join(text) + "\n")


# wake-up: operating point at 0, power-down rows, en rising at EN, 20 mid-hold samples

WAKE_HEADER = ["time", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(vcm)", "v(en)", "i(vdd)"]
EN = 1e-6


def wake(errors, final=50e-3, common=-0.01, en_low=0.0, count=20, en=EN, powerdown=12e-9):
    """errors: {mid-hold index: deviation from the final sample in V}."""
    rows = [(0.0, 3.29, 3.29, VCM + 0.025, VCM - 0.025, VCM, 0.0, -5e-6)]
    for k in range(26):
        t = 0.2e-6 + k * 10e-9
        current = -powerdown + (2e-9 if k % 2 else -2e-9)
        rows.append((t, 3.29, 3.29, VCM + 0.025, VCM - 0.025, VCM, en_low, current))
    held = [k * PERIOD + MID_HOLD for k in range(count)]
    for t, level in ((en, 0.0), (en + 2e-9, 3.3)):
        if min(abs(t - instant) for instant in held) > 1e-12:
            rows.append((t, 3.29, 3.29, VCM + 0.025, VCM - 0.025, VCM, level, -5e-6))
    for k, t in enumerate(held):
        d = final + errors.get(k, 0.0)
        level = 3.3 if t > en else 0.0
        rows.append((t, VCM + common + d / 2, VCM + common - d / 2, VCM + 0.025, VCM - 0.025, VCM, level, -420e-6))
    return sorted(rows)


# the last sample outside the band is the k-th (index 3 at 3.75 us), so the answer is the next one at 4.75 us
settling = {0: -50e-3, 1: 20e-3, 2: 3e-3, 3: 0.6e-3, 4: 0.2e-3}
write("wake_3p75.txt", WAKE_HEADER, wake(settling))
write("wake_band_inside.txt", WAKE_HEADER, wake({0: -50e-3, 1: 20e-3, 2: 0.49e-3}))
write("wake_band_outside.txt", WAKE_HEADER, wake({0: -50e-3, 1: 20e-3, 2: 0.51e-3}))
write("wake_band_outside_late.txt", WAKE_HEADER, wake({0: -50e-3, 1: 20e-3, 2: 0.1e-3, 3: 0.2e-3, 6: -0.51e-3}))
write("wake_final_2p1.txt", WAKE_HEADER, wake(settling, final=52.1e-3))
write("wake_final_1p9.txt", WAKE_HEADER, wake(settling, final=48.1e-3))
write("wake_common_51.txt", WAKE_HEADER, wake(settling, common=-51e-3))
write("wake_common_49.txt", WAKE_HEADER, wake(settling, common=49e-3))
write("wake_dead.txt", WAKE_HEADER, wake({0: -50e-3}, final=0.0, common=-1.6))
write("wake_en_high.txt", WAKE_HEADER, wake(settling, en_low=3.3))

# never settles: a drift of 0.3 mV a period leaves only the last samples within 0.5 mV of the last one
drift = {k: 0.3e-3 * (19 - k) for k in range(20)}
write("wake_drifting.txt", WAKE_HEADER, wake(drift))
write("wake_settled_5.txt", WAKE_HEADER, wake({k: 1e-3 for k in range(15)}))
write("wake_settled_4.txt", WAKE_HEADER, wake({k: 1e-3 for k in range(16)}))
write("wake_short.txt", WAKE_HEADER, wake(settling, count=19))
write("wake_no_powerdown.txt", WAKE_HEADER, [row for row in wake(settling) if not 0.3e-6 < row[0] < 0.7e-6])
rows = wake(settling)
text = [" ".join(WAKE_HEADER)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
text[7] = " ".join(text[7].split()[:-1])
(HERE / "wake_ragged.txt").write_text("\n".join(text) + "\n")
(HERE / "empty.txt").write_text("")

# four runs with en at the start and the middle of a track and of a hold phase; the slowest first, then last
RUNS = {"track_start": 1.0e-6, "track_middle": 1.25e-6, "hold_start": 1.5e-6, "hold_middle": 1.75e-6}
quick = {0: -50e-3, 1: 20e-3, 2: 0.1e-3}
slow = {0: -50e-3, 1: 20e-3, 2: 3e-3, 3: 0.6e-3, 4: 0.2e-3}
for folder, slowest, leakiest in (("wake_first", "track_start", "hold_middle"), ("wake_last", "hold_middle", "track_start")):
    (HERE / folder).mkdir(exist_ok=True)
    for name, en in RUNS.items():
        errors = slow if name == slowest else quick
        current = 30e-9 if name == leakiest else 12e-9
        write(f"{folder}/wake_{name}.txt", WAKE_HEADER, wake(errors, en=en, powerdown=current))
