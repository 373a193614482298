import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from ortho_track.assembly import CHANNEL_GAP, PITCH, WIDTH  # noqa: E402
from ortho_track.blocks import CHILD_GAP, new_block, write_block  # noqa: E402
from th_gates import draw_gate  # noqa: E402

# the gates in two tiers, each as (instance, gate, nets of its ports a, b, y); the lower tier holds the input
# gates and the track path's delay, the upper one the track driver and the hold path
LOWER = [
    ("xi0", "th_inv1", {"a": "clk", "y": "clk_b"}),
    ("xie", "th_inv1", {"a": "en", "y": "en_b"}),
    ("xa", "th_nand2", {"a": "clk", "b": "en", "y": "ca_b"}),
    ("xb", "th_nand2", {"a": "clk_b", "b": "en", "y": "cb_b"}),
    ("xia", "th_inv1", {"a": "ca_b", "y": "ca"}),
    ("xib", "th_inv1", {"a": "cb_b", "y": "cb"}),
    ("xt", "th_nand2", {"a": "ca", "b": "hd", "y": "t1_b"}),
    ("xdt1", "th_inv_delay", {"a": "t1_b", "y": "td1"}),
    ("xdt2", "th_inv_delay", {"a": "td1", "y": "td"}),
]
UPPER = [
    ("xt1", "th_inv2", {"a": "t1_b", "y": "t2"}),
    ("xt2", "th_inv4", {"a": "t2", "y": "trk_b"}),
    ("xt3", "th_inv4", {"a": "trk_b", "y": "trk"}),
    ("xh", "th_nand2", {"a": "cb", "b": "td", "y": "h1_b"}),
    ("xdh1", "th_inv_delay", {"a": "h1_b", "y": "hd1"}),
    ("xdh2", "th_inv_delay", {"a": "hd1", "y": "hd"}),
    ("xh1", "th_inv2", {"a": "h1_b", "y": "h2"}),
    ("xh2", "th_inv4", {"a": "h2", "y": "hld_b"}),
    ("xh3", "th_inv4", {"a": "hld_b", "y": "hld"}),
]
# a step by which an upper gate moves right until its columns clear those that pass up from the lower tier
NUDGE = 0.1


def columns(placed, x):
    """The x spans of a gate's port columns when placed at x."""
    return [(x + terminal.box.left, x + terminal.box.right) for terminal in placed.terminals.values()]


def clear(spans, passing, space):
    return all(right + space <= low or high + space <= left for left, right in spans for low, high in passing)


def place_tier(block, gates, tier, y, passing=()):
    """Place a tier of gates left to right from y, each moved right until its columns keep their space to the
    columns that pass through it; returns the spans of the tier's columns and the tier's top."""
    space = block.drawing.rule("Mn_b")
    spans = []
    top = y
    x = 0.0
    for _, gate, nets in tier:
        placed = gates[gate]
        while not clear(columns(placed, x), passing, space):
            x = block.drawing.snap(x + NUDGE)
        box = block.place(placed, x, y, nets)
        spans += columns(placed, x)
        top = max(top, box.top)
        x = box.right + CHILD_GAP
    return spans, top


def packed_tracks(spans, space):
    """A track for each net so that trunks on one track keep their space, widest spans first."""
    tracks = []
    assigned = {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1][0] - item[1][1]):
        for index, used in enumerate(tracks):
            if all(right + space <= low or high + space <= left for low, high in used):
                used.append((left, right))
                assigned[net] = index
                break
        else:
            tracks.append([(left, right)])
            assigned[net] = len(tracks) - 1
    return assigned, len(tracks)


def route_packed(block):
    """Join every net of Metal3 columns on a Metal4 trunk in the channel, where nets whose trunks do not overlap
    share a track; each port's column runs on to the top track, which carries its label."""
    drawing = block.drawing
    channel = block.extent().top + CHANNEL_GAP
    nets = [net for net, pieces in block.pieces.items() if len(pieces) > 1 or net in block.ports]
    spans = {}
    for net in nets:
        xs = [drawing.snap(piece.box.center().x) for piece in block.pieces[net]]
        spans[net] = (min(xs) - WIDTH / 2, max(xs) + WIDTH / 2)
    assigned, count = packed_tracks(spans, PITCH - WIDTH)
    top = drawing.snap(channel + (count - 1) * PITCH + WIDTH / 2)
    for net in sorted(nets):
        pieces = block.pieces[net]
        y = drawing.snap(channel + assigned[net] * PITCH + WIDTH / 2)
        label_piece = pieces[0] if net in block.ports else None
        stubs = [block.extend(net, piece, top if piece is label_piece else y) for piece in pieces]
        if len(stubs) > 1:
            block.trunk(y, stubs)


def draw(drawing=None):
    drawing, _, block = new_block("th_clock", drawing=drawing)
    gates = {}
    for _, gate, _ in LOWER + UPPER:
        if gate not in gates:
            gates[gate] = draw_gate(gate, drawing).placed()
    passing, top = place_tier(block, gates, LOWER, 0.0)
    place_tier(block, gates, UPPER, top + CHILD_GAP, passing)
    route_packed(block)
    return block


if __name__ == "__main__":
    print(f"wrote {write_block(draw())}")
