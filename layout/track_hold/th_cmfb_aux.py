import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from ortho_track.blocks import CHILD_GAP, centred_row, new_block, write_block  # noqa: E402


def draw(drawing=None):
    _, children, block = new_block("th_cmfb_aux", drawing=drawing)
    inputs = children["th_cmfb_aux_in"]
    tail = children["th_cmfb_aux_tail"]
    load = children["th_cmfb_aux_load"]
    resistor = children["th_cmfb_aux_r"]

    # input pair below, tails and loads side by side above it, the degeneration resistor on the left with its
    # ends at the top
    row = block.place(inputs, 0.0, 0.0, {"sa": "sa", "sb": "sc", "da": "out", "db": "o2", "ga": "in", "gb": "ref"})
    upper = centred_row(block, row, [(tail, {"sa": "sa", "sc": "sc", "nb": "nb"}), (load, {"out": "out", "o2": "o2"})])
    left = min(box.left for box in [row] + upper)
    width = resistor.cell.dbbox().width()
    block.place(resistor, block.drawing.snap(left - CHILD_GAP - width), 0.0, {"a": "sa", "b": "sc"}, flip=True)
    block.route()
    return block


if __name__ == "__main__":
    print(f"wrote {write_block(draw())}")
