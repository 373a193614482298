import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

from ortho_track.assembly import SUPPLIES  # noqa: E402
from ortho_track.blocks import new_block, stack, write_block  # noqa: E402

TABLE = Path(__file__).resolve().with_name("th_gates.toml")
GATES = ("th_inv1", "th_inv2", "th_inv4", "th_inv_delay", "th_nand2")


def draw_gate(name, drawing=None):
    """One gate: its nmos row with the pmos row stacked above."""
    drawing, children, block = new_block(name, table=TABLE, drawing=drawing)
    rows = [children[f"{name}_n"], children[f"{name}_p"]]
    stack(block, [(row, {net: net for net in row.reachable() if net not in SUPPLIES}) for row in rows])
    block.route()
    return block


if __name__ == "__main__":
    for gate in GATES:
        print(f"wrote {write_block(draw_gate(gate))}")
