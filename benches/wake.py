import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "src"), str(ROOT / ".deps")]

from ortho_track.sampled import WakeError, WaveformError, wake_runs, worst_wake


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        runs = wake_runs(folder)
        slowest, leakiest = worst_wake(runs)
    except (WaveformError, WakeError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, run in runs.items():
        print(f"final_mv_{name} = {run.final * 1e3:.3f}")
        print(f"common_error_mv_{name} = {run.common * 1e3:.2f}")
        print(f"powerdown_na_{name} = {run.powerdown * 1e9:.3f}")
        print(f"wake_us_{name} = {run.wake * 1e6:.3f}")
    print(f"wake_worst_run = {list(runs).index(slowest) + 1}")
    print(f"wake_us = {runs[slowest].wake * 1e6:.3f}")
    print(f"powerdown_na = {runs[leakiest].powerdown * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
