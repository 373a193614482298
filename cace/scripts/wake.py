import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "src"), str(ROOT / ".deps")]

from ortho_track.sampled import wake_runs, worst_wake  # noqa: E402


def postprocess(results, conditions):
    runs = wake_runs(Path(conditions["simpath"]))
    slowest, leakiest = worst_wake(runs)
    return {"wake": [runs[slowest].wake], "powerdown": [runs[leakiest].powerdown]}
