import os
import sys
from pathlib import Path

here = Path(__file__).resolve().parent
sys.path.insert(0, str(here.parent / "src"))

from ortho_track.build import build_table  # noqa: E402

out = Path(os.environ.get("ORTHO_GDS", here.parent / "build" / "gds"))
table = Path(os.environ.get("ORTHO_TABLE", here / "primitives.toml"))
only = os.environ.get("ORTHO_CELLS", "").split()
for name, path in build_table(table, out, only):
    print(f"wrote {name} to {path}")
