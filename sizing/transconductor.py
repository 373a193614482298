import argparse
import concurrent.futures
import datetime
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
DECK = HERE / "transconductor.sp"
sys.path.insert(0, str(HERE.parent / "src"))

from ortho_track.corners import read_corners  # noqa: E402
from ortho_track.sampled import sfdr  # noqa: E402

OFFSET = 0.0135
PEAK = 0.1
SAMPLES = 128
CYCLES = 13
MAX_STEP = 1e-3
MIN_POINTS = 20
HAND_TOLERANCE_DB = 0.5
FLOOR_DB = 150.0


class SweepError(ValueError):
    pass


class HandCheckError(AssertionError):
    pass


# extracted res_w1_l10p1_s3 against its drawn 7995 ohm, resistor bench of signoff/primitives.toml
EXTRACTED = {"tt": 7999.1, "slow": 8936.0, "fast": 7165.0}
CORNERS = read_corners(HERE.parent / "signoff" / "track_hold.limits.toml")
EXTRACTED_LENGTH = 30.0


@dataclass(frozen=True)
class Candidate:
    name: str
    label: str
    width: float
    fingers: int
    ratio: int
    length: float | None


CANDIDATES = [
    Candidate("plain_w2_80u", "plain, W 2 um, 80 uA a pair", 2, 1, 4, None),
    Candidate("plain_w2_160u", "plain, W 2 um, 160 uA a pair", 2, 1, 8, None),
    Candidate("deg_w16_l23", "degenerated, W 16 um, 40 uA a device, l 23 um", 16, 4, 4, 23),
    Candidate("deg_w16_l30", "degenerated, W 16 um, 40 uA a device, l 30 um", 16, 4, 4, 30),
    Candidate("deg_w16_l38", "degenerated, W 16 um, 40 uA a device, l 38 um", 16, 4, 4, 38),
    Candidate("deg_w32_l30", "degenerated, W 32 um, 40 uA a device, l 30 um", 32, 8, 4, 30),
]


def halved(candidate):
    return Candidate(candidate.name + "_half", candidate.label + ", W halved",
                     candidate.width / 2, candidate.fingers, candidate.ratio, candidate.length)


# sweep files

def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no sweep file")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise SweepError(f"{path}: empty")

    header = lines[0]
    if "idiff" not in header or len(header) < 2:
        raise SweepError(f"{path}: header names no idiff column")
    column = header.index("idiff")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SweepError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number") from None
    if len(rows) < MIN_POINTS:
        raise SweepError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: non-finite value")
    voltage, current = data[:, 0], data[:, column]
    steps = np.diff(voltage)
    if np.any(steps <= 0):
        raise SweepError(f"{path}: input voltage not strictly rising")
    if steps.max() > MAX_STEP * (1 + 1e-6):
        raise SweepError(f"{path}: step of {steps.max() * 1e3:.3g} mV, at most {MAX_STEP * 1e3:g} mV")
    extra = {name: data[:, index] for index, name in enumerate(header) if index not in (0, column)}
    return Curve(voltage, current, str(path), extra)


class Curve:
    """Natural cubic spline through a swept i(v)."""

    def __init__(self, voltage, current, source="curve", extra=None):
        self.v = np.asarray(voltage, dtype=float)
        self.i = np.asarray(current, dtype=float)
        self.source = source
        self.extra = extra or {}
        self.m = _spline_moments(self.v, self.i)

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        if np.any(x < self.v[0]) or np.any(x > self.v[-1]):
            raise SweepError(f"{self.source}: {x.min() * 1e3:.1f} to {x.max() * 1e3:.1f} mV lies outside the sweep")
        k = np.clip(np.searchsorted(self.v, x) - 1, 0, len(self.v) - 2)
        return self._segment(k, x)

    def _segment(self, k, x, derivative=False):
        h = self.v[k + 1] - self.v[k]
        left = self.v[k + 1] - x
        right = x - self.v[k]
        m0, m1 = self.m[k], self.m[k + 1]
        y0, y1 = self.i[k], self.i[k + 1]
        if derivative:
            return (-m0 * left ** 2 / (2 * h) + m1 * right ** 2 / (2 * h)
                    + (y1 - y0) / h - (m1 - m0) * h / 6)
        return (m0 * left ** 3 / (6 * h) + m1 * right ** 3 / (6 * h)
                + (y0 / h - m0 * h / 6) * left + (y1 / h - m1 * h / 6) * right)

    def slope(self, x):
        x = np.asarray(x, dtype=float)
        k = np.clip(np.searchsorted(self.v, x) - 1, 0, len(self.v) - 2)
        return self._segment(k, x, derivative=True)

    def inverse(self, target, low, high):
        target = np.asarray(target, dtype=float)
        inside = (self.v >= low) & (self.v <= high)
        if np.any(np.diff(self.i[inside]) <= 0):
            raise SweepError(f"{self.source}: current not rising between {low * 1e3:.1f} and {high * 1e3:.1f} mV")
        if np.any(target < self(low)) or np.any(target > self(high)):
            raise SweepError(f"{self.source}: output current outside the sweep window")

        # bisection, a fixed count of halvings
        lower = np.full(target.shape, low)
        upper = np.full(target.shape, high)
        for _ in range(60):
            middle = 0.5 * (lower + upper)
            above = self(middle) > target
            upper = np.where(above, middle, upper)
            lower = np.where(above, lower, middle)
        return 0.5 * (lower + upper)


def _spline_moments(x, y):
    n = len(x)
    h = np.diff(x)
    sub = h[:-1].copy()
    diag = 2 * (h[:-1] + h[1:])
    sup = h[1:].copy()
    rhs = 6 * (np.diff(y[1:]) / h[1:] - np.diff(y[:-1]) / h[:-1])

    # thomas algorithm, natural ends
    for k in range(1, n - 2):
        factor = sub[k] / diag[k - 1]
        diag[k] -= factor * sup[k - 1]
        rhs[k] -= factor * rhs[k - 1]
    inner = np.zeros(n - 2)
    inner[-1] = rhs[-1] / diag[-1]
    for k in range(n - 4, -1, -1):
        inner[k] = (rhs[k] - sup[k] * inner[k + 1]) / diag[k]
    return np.concatenate(([0.0], inner, [0.0]))


# figures

def transconductance(curve):
    return float(curve.slope(0.0))


def third_order(curve, span=0.12):
    window = (curve.v >= -span) & (curve.v <= span)
    v = curve.v[window]
    basis = np.vstack([v ** power for power in range(6)]).T
    coefficients = np.linalg.lstsq(basis, curve.i[window], rcond=None)[0]
    return float(-coefficients[3] / coefficients[1])


def input_tone(peak=PEAK, samples=SAMPLES, cycles=CYCLES):
    if math.gcd(samples, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples is not coherent")
    return peak * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def tracked_output(curve, vin, offset1=OFFSET, offset2=OFFSET):
    """Solve i(vin + o1) - i(vout - o2) = i(o1) - i(-o2) for vout."""
    reach = np.max(np.abs(vin)) + abs(offset1) + abs(offset2)
    if curve.v[0] > -reach + 1e-9 or curve.v[-1] < reach - 1e-9:
        raise SweepError(f"{curve.source}: sweep must reach +-{reach * 1e3:.1f} mV, "
                         f"it covers {curve.v[0] * 1e3:.1f} to {curve.v[-1] * 1e3:.1f} mV")
    low, high = max(-reach, curve.v[0]), min(reach, curve.v[-1])
    stored = curve(offset1) - curve(-offset2)
    target = curve(np.clip(vin + offset1, low, high)) - stored
    return curve.inverse(target, low, high) + offset2


def static_sfdr(curve, balanced=False):
    vin = input_tone()
    vout = tracked_output(curve, vin, OFFSET, -OFFSET if balanced else OFFSET)
    return sfdr(vout)


def second_harmonic(wave, cycles=CYCLES):
    """Signed cosine part of the second harmonic."""
    return float(2 * np.real(np.fft.rfft(wave)[2 * cycles]) / len(wave))


def hand_check(curve, a, offset1=OFFSET, offset2=OFFSET, peak=PEAK):
    """Compare with 3 a o V for i = G (v - a v^3), M1 and M2 2 o apart."""
    vin = input_tone(peak)
    vout = tracked_output(curve, vin, offset1, offset2)
    hand = 3 * a * OFFSET * peak ** 2
    swept = second_harmonic(vout)
    if swept == 0 or np.sign(swept) != np.sign(hand):
        raise HandCheckError(f"second harmonic {swept:.3e} V, hand calculation {hand:.3e} V")
    error = 20 * math.log10(abs(swept / hand))
    if abs(error) > HAND_TOLERANCE_DB:
        raise HandCheckError(f"second harmonic {error:+.2f} dB from the hand calculation")
    return error


# ngspice runs

def extracted_resistance(corner, length):
    return EXTRACTED[corner.name] * length / EXTRACTED_LENGTH


def run_include(corner, candidate, treatment):
    lines = [
        f".lib cornerMOShv.lib {corner.mos}",
        f".lib cornerRES.lib {corner.res}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} iref={corner.ibias:g} width={candidate.width:g}u "
        f"fingers={candidate.fingers} ratio={candidate.ratio} lprobe={candidate.length or 30:g}u",
    ]
    if candidate.length is None:
        lines.append("vshort s1 s2 0")
    elif treatment == "model":
        lines.append(f"xdeg s1 s2 0 rppd w=1u l={candidate.length:g}u")
    else:
        lines.append(f"rdeg s1 s2 {extracted_resistance(corner, candidate.length):.6g}")
    return "\n".join(lines) + "\n"


def plan(halved_at=("slow",)):
    runs = []
    for corner in CORNERS:
        for candidate in CANDIDATES:
            treatments = ["none"] if candidate.length is None else ["model", "extracted"]
            for treatment in treatments:
                runs.append((corner, candidate, treatment))
                if candidate.length is not None and corner.name in halved_at:
                    runs.append((corner, halved(candidate), treatment))
    return runs


def simulate(folder, corner, candidate, treatment):
    work = folder / f"{candidate.name}_{corner.name}_{treatment}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copy(DECK, work / DECK.name)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    (work / "run.inc").write_text(run_include(corner, candidate, treatment))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(work / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK.name], cwd=work, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SweepError(f"{work}: ngspice ended with {result.returncode}")
    return work / "sweep.txt"


@dataclass
class Result:
    corner: str
    candidate: Candidate
    treatment: str
    gm: float = math.nan
    a: float = math.nan
    sfdr: float = math.nan
    spur: int = 0
    balanced: float = math.nan
    current: float = math.nan
    rppd: float = math.nan
    error: str = ""


def analyse(path, corner, candidate, treatment):
    result = Result(corner.name, candidate, treatment)
    try:
        curve = read_sweep(path)
        result.gm = transconductance(curve)
        result.a = third_order(curve)
        result.sfdr, result.spur = static_sfdr(curve)
        result.balanced, _ = static_sfdr(curve, balanced=True)
        if "isum" in curve.extra:
            result.current = float(np.interp(0.0, curve.v, curve.extra["isum"]))
        if "rprobe" in curve.extra:
            result.rppd = float(curve.extra["rprobe"][0])
    except SweepError as error:
        result.error = str(error)
    return result


def run_all(folder, jobs, reuse=False):
    runs = plan()
    if not reuse and "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    paths = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for corner, candidate, treatment in runs:
            key = (corner.name, candidate.name, treatment)
            if reuse:
                paths[key] = folder / f"{candidate.name}_{corner.name}_{treatment}" / "sweep.txt"
            else:
                futures[pool.submit(simulate, folder, corner, candidate, treatment)] = key
        for future, key in futures.items():
            try:
                paths[key] = future.result()
            except SweepError as error:
                paths[key] = Path(str(error))
    return [analyse(paths[(corner.name, candidate.name, treatment)], corner, candidate, treatment)
            for corner, candidate, treatment in runs]


# tables

def _figure(value, digits=1):
    if math.isnan(value):
        return "failed"
    return f"{value:.{digits}f}"


def _decibels(value):
    if math.isinf(value) or value > FLOOR_DB:
        return f"> {FLOOR_DB:.0f}"
    return _figure(value)


def rows(results):
    table = {}
    for result in results:
        table[(result.candidate.name, result.treatment, result.corner)] = result
    body = []
    for candidate in CANDIDATES:
        for treatment in (["none"] if candidate.length is None else ["extracted", "model"]):
            found = [table.get((candidate.name, treatment, corner.name)) for corner in CORNERS]
            row = [candidate.label, {"none": "-", "model": "rppd model", "extracted": "extracted, ideal"}[treatment]]
            row.append(", ".join(_figure(r.gm * 1e6, 0) if r else "-" for r in found))
            row.append(", ".join(_decibels(r.sfdr) if r else "-" for r in found))
            row.append(", ".join(_figure(r.a, 2) if r else "-" for r in found))
            row.append(", ".join(_decibels(r.balanced) if r else "-" for r in found))
            slow = table.get((candidate.name, treatment, "slow"))
            half = table.get((candidate.name + "_half", treatment, "slow"))
            row.append(f"{half.gm / slow.gm:.3f}" if slow and half and not (slow.error or half.error) else "-")
            body.append(row)
    return body


HEADER = ["pair", "resistor", "Gm tt, slow, fast (uS)", "static SFDR tt, slow, fast (dB)",
          "a tt, slow, fast (1/V2)", "balanced SFDR (dB)", "Gm ratio, W halved, slow"]


def text_table(body):
    widths = [max(len(str(row[k])) for row in [HEADER] + body) for k in range(len(HEADER))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in [HEADER] + body]
    return "\n".join(lines)


def rst_table(body, note):
    lines = [f".. table written by sizing/transconductor.py, {note}", "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [HEADER] + body:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines) + "\n"


def resistor_table(results):
    lines = ["corner  rppd model l 30 um (ohm)  extracted, ideal (ohm)  ratio   W 16 um pair current (uA)"]
    for corner in CORNERS:
        model = [r for r in results
                 if r.corner == corner.name and r.candidate.name == "deg_w16_l30" and r.treatment == "model"]
        value = model[0].rppd if model else math.nan
        current = model[0].current if model else math.nan
        lines.append(f"{corner.name:6}  {value:24.1f}  {EXTRACTED[corner.name]:22.1f}  {EXTRACTED[corner.name] / value:.4f}"
                     f"  {current * 1e6:.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="transconductor study of the track-and-hold input stages")
    parser.add_argument("--out", type=Path, default=Path("build/study"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--reuse", action="store_true", help="analyse the sweeps of an earlier run")
    parser.add_argument("--rst", type=Path, help="write the table as RST")
    parser.add_argument("--check", type=Path, nargs="+", help="figures of these sweep files only")
    arguments = parser.parse_args(argv)

    if arguments.check:
        status = 0
        for path in arguments.check:
            try:
                curve = read_sweep(path)
                value, spur = static_sfdr(curve)
                print(f"{path}: Gm {transconductance(curve) * 1e6:.2f} uS, static SFDR {value:.2f} dB (bin {spur})")
            except SweepError as error:
                print(f"error: {error}", file=sys.stderr)
                status = 1
        return status

    arguments.out.mkdir(parents=True, exist_ok=True)
    results = run_all(arguments.out, max(1, min(arguments.jobs, 3)), arguments.reuse)
    body = rows(results)
    print(text_table(body))
    print()
    print(resistor_table(results))

    failed = [r for r in results if r.error]
    for result in failed:
        print(f"error: {result.candidate.name} {result.corner} {result.treatment}: {result.error}", file=sys.stderr)
    if arguments.rst:
        note = f"{datetime.date.today().isoformat()}, {len(results)} ngspice runs"
        arguments.rst.write_text(rst_table(body, note))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
