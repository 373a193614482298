from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
GM = 128e-6


def write(name, voltage, current, header="v-sweep idiff", rows=None):
    lines = ["# written by tests/cases/transconductor/make_cases.py", header]
    lines += rows if rows is not None else [f"{v:.6e} {i:.12e}" for v, i in zip(voltage, current)]
    (HERE / name).write_text("\n".join(lines) + "\n")


def grid(span, step=1e-3):
    count = int(round(span / step))
    return np.arange(-count, count + 1) * step


def cubic(v, a=0.25, b=0.0):
    return GM * (v - a * v ** 3 - b * v ** 5)


v = grid(0.16)
write("cubic.txt", v, cubic(v))

# second harmonic larger than the fourth, and the reverse
write("spurs_second.txt", v, cubic(v, 0.25, 20))
write("spurs_fourth.txt", v, cubic(v, -0.8, 50))

# range: 127 mV is the least for 100 mV peak and two offsets of 13.5 mV
edge = grid(0.127)
write("reach_edge.txt", edge, cubic(edge))
short = grid(0.126)
write("reach_short.txt", short, cubic(short))

# step: 1 mV is the coarsest accepted
coarse = grid(0.16, 1.01e-3)
write("step_coarse.txt", coarse, cubic(coarse))

# current that dips inside the window cannot be inverted
dip = cubic(v) - 2e-6 * np.exp(-((v - 0.05) / 2e-3) ** 2)
write("dip.txt", v, dip)

rows = [f"{x:.6e} {i:.12e}" for x, i in zip(v, cubic(v))]
rows[110] = "-5.000000e-02 -6.39##0e-06"
write("garbled.txt", v, None, rows=rows)
rows = [f"{x:.6e} {i:.12e}" for x, i in zip(v, cubic(v))]
rows[160] = rows[160].split()[0]
write("ragged.txt", v, None, rows=rows)
write("no_header.txt", v, cubic(v), header="")
write("truncated.txt", v[:12], cubic(v[:12]))
(HERE / "empty.txt").write_text("")
