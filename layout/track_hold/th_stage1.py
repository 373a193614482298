import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))

import klayout.db as db  # noqa: E402

from ortho_track.assembly import CHANNEL_GAP, PITCH, WIDTH, AssemblyError  # noqa: E402
from ortho_track.blocks import CHILD_GAP, new_block, write_block  # noqa: E402


def place_rows(block, rows):
    """Place rows of children from the bottom up, CHILD_GAP apart; each row is a list of (name, placed, nets,
    mirror, x) with x the left side. Returns the box of each name."""
    boxes = {}
    y = 0.0
    for row in rows:
        for name, placed, nets, mirror, x in row:
            boxes[name] = block.place(placed, x, y, nets, mirror=mirror)
        y = max(boxes[name].top for name, *_ in row) + CHILD_GAP
    return boxes


def drop_column(block, net, pieces, near=None, top=None):
    """One Metal3 column through pieces, and on to top when given; its x, or None where no column is free."""
    left = max(piece.box.left for piece in pieces)
    right = min(piece.box.right for piece in pieces)
    if right - left < WIDTH - 1e-9:
        return None
    ys = [piece.box.center().y for piece in pieces] + ([top] if top is not None else [])
    pads = [piece.box.center().y for piece in pieces if piece.layer == "Metal1"]
    x = block.free_x(db.DBox(left, 0, right, 1), min(ys), max(ys), pads, near)
    if x is not None:
        block.column(net, x, pieces, top=top)
    return x


def free_trunk(block, y, left, right):
    """The height nearest to y where a Metal4 trunk from left to right keeps its space to the others."""
    for step in range(80):
        level = block.drawing.snap(y + (step + 1) // 2 * PITCH * (1 if step % 2 else -1))
        if not block.blocked("Metal4", db.DBox(left - WIDTH / 2, level - WIDTH / 2, right + WIDTH / 2,
                                                level + WIDTH / 2)):
            return level
    raise AssemblyError(f"no free trunk near {y}")


def crossing_sets(pieces):
    """The sets of pieces that one column crosses together with the highest piece, largest first."""
    highest = max(pieces, key=lambda piece: piece.box.center().y)
    sets = set()
    x = highest.box.left + WIDTH / 2
    while x <= highest.box.right - WIDTH / 2 + 1e-9:
        sets.add(tuple(index for index, piece in enumerate(pieces)
                       if piece.box.left + WIDTH / 2 - 1e-9 <= x <= piece.box.right - WIDTH / 2 + 1e-9))
        x += PITCH / 2
    return sorted(sets, key=len, reverse=True)


def join(block, net, near=None):
    """Join the pieces of a net locally, where the Assembly would run a trunk over the whole block: one column
    through every piece where one fits, else a column between each two overlapping pieces, nearest first, and
    what stays apart onto a Metal4 trunk at the pieces' mean height. A port's column runs on up to the channel,
    as the Assembly's do, through as many of its pieces as one column crosses."""
    pieces = block.pieces[net]
    top = block.channel if net in block.ports else None
    if drop_column(block, net, pieces, near, top) is not None:
        return
    group = list(range(len(pieces)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    if top is not None:
        for chosen in crossing_sets(pieces):
            if drop_column(block, net, [pieces[index] for index in chosen], near, top) is not None:
                break
        else:
            raise AssemblyError(f"no free column takes {net} up to the channel")
        for index in chosen[1:]:
            group[root(index)] = root(chosen[0])
    pairs = sorted(((i, j) for i in range(len(pieces)) for j in range(i + 1, len(pieces))),
                   key=lambda pair: abs(pieces[pair[0]].box.center().y - pieces[pair[1]].box.center().y))
    for i, j in pairs:
        if root(i) != root(j) and drop_column(block, net, [pieces[i], pieces[j]], near) is not None:
            group[root(i)] = root(j)
    apart = {}
    for index in range(len(pieces)):
        apart.setdefault(root(index), index)
    if len(apart) == 1:
        return
    parts = [pieces[index] for index in apart.values()]
    y = sum(piece.box.center().y for piece in parts) / len(parts)
    trunk = free_trunk(block, y, min(piece.box.left for piece in parts), max(piece.box.right for piece in parts))
    stubs = []
    for piece in parts:
        pads = [piece.box.center().y] if piece.layer == "Metal1" else []
        low, high = sorted((piece.box.center().y, trunk))
        x = block.free_x(piece.box, low, high, pads, near)
        if x is None:
            raise AssemblyError(f"no free column takes {net} at {piece.box} to its trunk")
        block.column(net, x, [piece], top=trunk)
        stubs.append(x)
    block.trunk(trunk, stubs)


def draw(drawing=None):
    drawing, children, block = new_block("th_stage1", drawing=drawing)
    tails = children["th_stage1_tails"]
    pair = children["th_stage1_input"]
    resistor = children["th_stage1_r"]
    m3 = children["th_stage1_m3"]
    ncas = children["th_stage1_ncas"]
    loads = children["th_stage1_loads"]
    pcas = children["th_stage1_pcas"]
    width = tails.cell.dbbox().width()

    def size(placed):
        return placed.cell.dbbox().width()

    # the input pairs and resistors mirror about the middle; M3 sits on both pairs, beside the cascodes
    boxes = place_rows(block, [
        [("tails", tails, {net: net for net in ("s1p", "s1n", "s2p", "s2n", "s3", "ibias")}, False, 0.0)],
        [("r1", resistor, {"a": "s1p", "b": "s1n"}, False, 0.0),
         ("m1", pair, {"da": "xa", "ga": "g1p", "sa": "s1p", "db": "xb", "gb": "g1n", "sb": "s1n"}, False,
          size(resistor) + CHILD_GAP),
         ("m2", pair, {"da": "xb", "ga": "g2p", "sa": "s2p", "db": "xa", "gb": "g2n", "sb": "s2n"}, True,
          width - size(resistor) - CHILD_GAP - size(pair)),
         ("r2", resistor, {"a": "s2p", "b": "s2n"}, True, width - size(resistor))],
        [("m3", m3, {"da": "xb", "ga": "g3p", "db": "xa", "gb": "g3n", "s": "s3"}, False,
          width - size(ncas) - CHILD_GAP - size(m3)),
         ("ncas", ncas, {"da": "a", "db": "b", "ga": "ncas", "gb": "ncas", "sa": "xa", "sb": "xb"}, False,
          width - size(ncas))],
        [("loads", loads, {"la": "la", "lb": "lb", "pb": "pb", "cmc": "cmc"}, False, 0.0),
         ("pcas", pcas, {"da": "a", "db": "b", "ga": "pcas", "gb": "pcas", "sa": "la", "sb": "lb"}, False,
          width - size(pcas))],
    ])
    middle = {name: box.center().x for name, box in boxes.items()}

    # nets of several children first, twins from one x so that they run alike
    block.channel = block.extent().top + CHANNEL_GAP
    shared = [("vss", None), ("s1p", middle["r1"]), ("s1n", middle["r1"]), ("s2p", middle["r2"]),
              ("s2n", middle["r2"]), ("s3", boxes["m3"].right), ("xa", boxes["m2"].left), ("xb", boxes["m2"].left),
              ("a", middle["ncas"]), ("b", middle["ncas"]), ("la", boxes["pcas"].left), ("lb", boxes["pcas"].left),
              ("vdd", None)]
    for net, near in shared:
        join(block, net, near)

    # the ports of one child, each from the middle of its track
    for net in sorted(set(block.pieces) - {net for net, _ in shared}):
        join(block, net, block.pieces[net][0].box.center().x)
    return block


if __name__ == "__main__":
    print(f"wrote {write_block(draw())}")
