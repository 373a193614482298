import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from ortho_track.blocks import centred_row, new_block, write_block  # noqa: E402


def draw(drawing=None):
    _, children, block = new_block("th_cmfb_main", drawing=drawing)
    inputs = children["th_cmfb_main_in"]
    tail = children["th_cmfb_main_tail"]
    load = children["th_cmfb_main_load"]

    # input row below, tails and loads side by side above it, centred on the row
    row = block.place(inputs, 0.0, 0.0, {"s1": "s1", "s2": "s2", "out": "out", "o2": "o2", "inp": "inp",
                                         "inn": "inn", "ref": "ref"})
    centred_row(block, row, [(tail, {"s1": "s1", "s2": "s2", "nb": "nb"}), (load, {"out": "out", "o2": "o2", "pcas": "pcas", "r1": "r1", "r2": "r2"})])
    block.route()
    return block


if __name__ == "__main__":
    print(f"wrote {write_block(draw())}")
