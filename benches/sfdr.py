import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "src"), str(ROOT / ".deps")]

from ortho_track.sampled import WaveformError, held_differential, sfdr

# each bench writes one waveform file, named after the run, and the figures carry that name
RUNS = ["sfdr", "sfdr_balanced"]


def main(argv):
    if len(argv) < 2 or argv[1] not in RUNS:
        print(f"usage: sfdr.py {'|'.join(RUNS)} [FOLDER]", file=sys.stderr)
        return 2
    run = argv[1]
    folder = Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        value, spur = sfdr(held_differential(folder / f"{run}.txt"))
    except (WaveformError, ValueError) as error:
        print(f"sfdr: {error}", file=sys.stderr)
        return 1
    print(f"{run}_spur_bin = {spur}")
    print(f"{run}_db = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
