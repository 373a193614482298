import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FIGURES = ("unity_gain_mhz", "phase_margin_deg")
CROSSOVER_TOLERANCE = 0.05
PHASE_TOLERANCE_DEG = 3.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name = line.split("=", 1)[0].strip()
        if name not in FIGURES:
            continue
        match = re.fullmatch(rf"\s*{name}\s*=\s*({NUMBER})\s*", line)
        if match is None:
            raise ValueError(f"garbled line: {line!r}")
        if name in figures:
            raise ValueError(f"{name} printed twice")
        figures[name] = float(match.group(1))
    return figures


def compare(probe, openloop):
    problems = []
    for name in FIGURES:
        for label, figures in (("probe", probe), ("open loop", openloop)):
            if not isinstance(figures.get(name), float):
                problems.append(f"{label}: {name} missing")
    if problems:
        return False, problems

    crossover_change = openloop["unity_gain_mhz"] / probe["unity_gain_mhz"] - 1
    if probe["unity_gain_mhz"] <= 0 or abs(crossover_change) > CROSSOVER_TOLERANCE:
        problems.append(f"crossovers differ by {100 * crossover_change:+.2f} %")
    phase_change = openloop["phase_margin_deg"] - probe["phase_margin_deg"]
    if abs(phase_change) > PHASE_TOLERANCE_DEG:
        problems.append(f"phase margins differ by {phase_change:+.2f} deg")
    return not problems, problems


def run_deck(deck, folder, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck, folder / deck.name)
    shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {deck.name}, see {folder / 'ngspice.log'}")
    return parse_figures(result.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--probe", type=Path, default=Path("build/benches/tb_th_loop.spice"))
    parser.add_argument("--openloop", type=Path, default=Path("build/benches/tb_th_openloop.spice"))
    parser.add_argument("--out", type=Path, default=Path("build/loopcheck"))
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("LOOPCHECK FAIL: PDK_ROOT is not set")
        return 1

    results = {}
    try:
        for label, deck in (("probe", args.probe), ("open loop", args.openloop)):
            results[label] = run_deck(deck, args.out / deck.stem, pdk_root)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"LOOPCHECK FAIL: {error}")
        return 1

    for label, figures in results.items():
        shown = ", ".join(f"{name} = {figures[name]:.4g}" for name in FIGURES if name in figures)
        print(f"{label}: {shown or 'no figures'}")
    passed, problems = compare(results["probe"], results["open loop"])
    if not problems:
        probe, openloop = results["probe"], results["open loop"]
        print(f"crossover difference = {100 * (openloop['unity_gain_mhz'] / probe['unity_gain_mhz'] - 1):+.2f} %")
        print(f"phase margin difference = {openloop['phase_margin_deg'] - probe['phase_margin_deg']:+.2f} deg")
    for problem in problems:
        print(problem)
    print("LOOPCHECK PASS" if passed else "LOOPCHECK FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
