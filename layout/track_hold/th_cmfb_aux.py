import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from ortho_track.blocks import centred_row, new_block, write_block  # noqa: E402


def draw(drawing=None):
    _, children, block = new_block("th_cmfb_aux", drawing=drawing)
    inputs = children["th_cmfb_aux_in"]
    tail = children["th_cmfb_aux_tail"]
    load = children["th_cmfb_aux_load"]

    # input pair below, tail and loads side by side above it, centred on the pair
    row = block.place(inputs, 0.0, 0.0, {"s": "s1", "da": "out", "db": "o2", "ga": "in", "gb": "ref"})
    centred_row(block, row, [(tail, {"s1": "s1", "nb": "nb", "out": "out", "o2": "o2"}), (load, {"out": "out", "o2": "o2"})])
    block.route()
    return block


if __name__ == "__main__":
    print(f"wrote {write_block(draw())}")
