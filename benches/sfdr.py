import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "src"), str(ROOT / ".deps")]

from ortho_track.sampled import WaveformError, held_differential, sfdr


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        adding, adding_bin = sfdr(held_differential(folder / "sfdr.txt"))
        balanced, balanced_bin = sfdr(held_differential(folder / "sfdr_balanced.txt"))
    except (WaveformError, ValueError) as error:
        print(f"sfdr: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_spur_bin = {adding_bin}")
    print(f"sfdr_balanced_spur_bin = {balanced_bin}")
    print(f"sfdr_db = {adding:.3f}")
    print(f"sfdr_balanced_db = {balanced:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
