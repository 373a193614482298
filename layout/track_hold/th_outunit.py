import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from ortho_track.blocks import new_block, stack, write_block  # noqa: E402


def draw(drawing=None):
    drawing, children, block = new_block("th_outunit", drawing=drawing)
    stack(block, [(children["th_outunit_n"], {"out": "out", "nb": "nb"}),
                  (children["th_outunit_p"], {"out": "out", "g": "g"})])
    block.route()
    return block


if __name__ == "__main__":
    print(f"wrote {write_block(draw())}")
