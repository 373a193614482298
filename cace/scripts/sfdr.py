import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "src"), str(ROOT / ".deps")]

import numpy as np  # noqa: E402

from ortho_track.sampled import amplitudes, held_differential, sfdr  # noqa: E402


def postprocess(results, conditions):
    folder = Path(conditions["simpath"])
    samples = held_differential(folder / "sfdr.txt")
    spectrum = amplitudes(samples)
    level = 20 * np.log10(np.maximum(spectrum, 1e-300) / spectrum.max())
    return {"sfdr": [sfdr(samples)[0]],
            "bin": [float(k) for k in range(1, len(spectrum))], "spectrum_db": [float(x) for x in level[1:]]}
