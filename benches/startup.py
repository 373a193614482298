import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "src"), str(ROOT / ".deps")]

from ortho_track.sampled import StartupError, WaveformError, startup_runs, worst_startup


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        runs = startup_runs(folder)
        offset, common = worst_startup(runs)
    except (WaveformError, StartupError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, run in runs.items():
        print(f"residual_mv_{name} = {run.residual * 1e3:.3f}")
        print(f"cm_error_mv_{name} = {run.common * 1e3:.2f}")
    print(f"residual_worst_run = {list(runs).index(offset) + 1}")
    print(f"residual_mv = {runs[offset].residual * 1e3:.3f}")
    print(f"cm_error_mv = {runs[common].common * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
