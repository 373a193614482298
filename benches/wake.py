import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from ortho_track.sampled import WakeError, WaveformError, wake


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        settled, powerdown, final, common = wake(folder / "wake.txt")
    except (WaveformError, WakeError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print(f"final_mv = {final * 1e3:.3f}")
    print(f"common_error_mv = {common * 1e3:.2f}")
    print(f"wake_us = {settled * 1e6:.3f}")
    print(f"powerdown_na = {powerdown * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
