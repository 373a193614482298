import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[1] / "src"), str(HERE)]

import klayout.db as db  # noqa: E402

import th_bias  # noqa: E402
import th_clock  # noqa: E402
import th_cmfb_aux  # noqa: E402
import th_cmfb_main  # noqa: E402
import th_outunit  # noqa: E402
import th_stage1  # noqa: E402
from ortho_track.assembly import CHANNEL_GAP, PITCH, WIDTH, Assembly, AssemblyError  # noqa: E402
from ortho_track.blocks import CHILD_GAP, ROOT, Children, block_entry, table_of, write_block  # noqa: E402
from ortho_track.devices import fmt  # noqa: E402
from ortho_track.geometry import Drawing, Placed, Terminal  # noqa: E402
from ortho_track.kit import load_kit  # noqa: E402
from ortho_track.primitives import guard_ring  # noqa: E402
from ortho_track.primitives.base import TRACK  # noqa: E402

PRIMITIVES = ROOT / "layout" / "primitives.toml"
# nets of the left side and their mirror images on the right
TWINS = {"g6p": "g6n", "a": "b", "aux_gate_p": "aux_gate_n", "voc_p": "voc_n", "outp": "outn", "ccp": "ccn",
         "czp": "czn", "g3p": "offset3_a", "inp": "inn", "fbp": "fbn", "offset1_b": "offset2_b"}
TWINS.update({n: p for p, n in TWINS.items()})
# a piece narrower than this gives its column no choice of x
NARROW = 1.5
# trunks of the channel between the core and the top row: the signals low, then the vss trunk, the isolated
# nets each between empty tracks, the vdd trunk, and the phases and the clock's other nets right below the clock
# strip
SIGNAL_TRACKS = 22
PHASES = ["trk", "trk_b", "hld", "hld_b", "clk", "en", "en_b"]
ISOLATED = [("g6p", "g6n"), ("ccp",), ("ccn",), ("a",), ("b",)]
# the supply trunks are three tracks wide: the output stages' differential current flows from one side's vdd
# column to the other's along the vdd trunk, whose resistance lowered the slow crossover by 3 %
SUPPLY_TRACKS = 3
TRACKS = SIGNAL_TRACKS + 2 * SUPPLY_TRACKS + 1 + 2 * len(ISOLATED) + len(PHASES)
# the clock strip's substrate ring: clearance to the strip and ring width
RING_CLEARANCE = 2.0
RING_WIDTH = 1.0


def units_column(drawing, unit, count, name):
    """count output units one above the other; the port columns of each net lie on one x and are joined
    into one column, which is the net's only piece."""
    pitch = drawing.snap(unit.cell.dbbox().height() + CHILD_GAP)
    with drawing.new_cell(name) as cell:
        for index in range(count):
            cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(db.DVector(0, index * pitch))))
        pieces = {}
        for net, terminal in unit.terminals.items():
            box = terminal.box
            for index in range(count - 1):
                drawing.box(cell, "Metal3", db.DBox(box.left, box.top + index * pitch - WIDTH, box.right,
                                                    box.bottom + (index + 1) * pitch + WIDTH))
            pieces[net] = [Terminal("Metal3", db.DBox(box.left, box.bottom, box.right,
                                                      box.top + (count - 1) * pitch))]
    return Placed(cell, {}, pieces)


def mim(drawing, name, side):
    """One cap_cmim of the given side; each plate reaches a Metal3 stub below the capacitor through a Metal4
    pad: the top plate by TopMetal1, a TopVia1, a Metal5 landing and a Via4, the bottom plate by a Metal5 tab
    and a Via4."""
    kit = drawing.kit
    enclosure = kit.rule("Mim_c")
    pad = kit.rule("TM1_a")
    via_top, via_top_enclosure = kit.rule("TV1_a"), kit.rule("TV1_c")
    via = kit.rule("Vn_a")
    with drawing.new_cell(name) as cell:
        device = drawing.pcell("cmim", {"w": fmt(side), "l": fmt(side)})
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
        plate_bottom = -enclosure
        level_top = drawing.snap(plate_bottom - 1.0)
        level_bottom = drawing.snap(level_top - 1.0)
        terminals = {}

        # top plate
        left = 0.3
        drawing.box(cell, "TopMetal1", db.DBox(left, level_top - pad / 2, left + pad, pad))
        x_top = drawing.snap(left + pad / 2)
        half = via_top / 2 + via_top_enclosure
        drawing.box(cell, "Metal5", db.DBox(x_top - half, level_top - half, x_top + half, level_top + half))
        drawing.box(cell, "TopVia1", db.DBox(x_top - via_top / 2, level_top - via_top / 2, x_top + via_top / 2,
                                             level_top + via_top / 2))

        # bottom plate
        right = side - 0.3
        tab = db.DBox(right - 2 * TRACK, level_bottom - via / 2 - kit.rule("Vn_c1"), right, plate_bottom + 0.1)
        drawing.box(cell, "Metal5", tab)
        x_bottom = drawing.snap(tab.center().x)

        for net, x, level in (("top", x_top, level_top), ("bottom", x_bottom, level_bottom)):
            drawing.box(cell, "Via4", db.DBox(x - via / 2, level - via / 2, x + via / 2, level + via / 2))
            drawing.box(cell, "Metal4", db.DBox(x - WIDTH / 2, level - WIDTH, x + WIDTH / 2, level + WIDTH))
            drawing.box(cell, "Via3", db.DBox(x - via / 2, level - via / 2, x + via / 2, level + via / 2))
            stub = drawing.box(cell, "Metal3", db.DBox(x - WIDTH / 2, level - WIDTH, x + WIDTH / 2, level + WIDTH))
            terminals[net] = Terminal("Metal3", stub)
    return Placed(cell, terminals)


def metal3_spans(drawing, cell):
    dbu = drawing.layout.dbu
    left = cell.dbbox().left
    region = db.Region(cell.begin_shapes_rec(drawing.index("Metal3"))).merged()
    return [(box.left * dbu - left, box.right * dbu - left) for box in (polygon.bbox() for polygon in region.each())]


def fixed_spans(drawing, placed):
    """x spans, from the child's left side, of its Metal3 and of the pieces whose column has no choice of x."""
    left = placed.cell.dbbox().left
    spans = metal3_spans(drawing, placed.cell)
    for pieces in placed.reachable().values():
        spans += [(piece.box.left - left, piece.box.right - left) for piece in pieces
                  if piece.layer != "Metal3" and piece.box.width() < NARROW]
    return spans


def clashes(spans, taken, space):
    return any(low < right + space and left < high + space for left, right in spans for low, high in taken)


def columns_at(drawing, placed, left, mirror, taken, space):
    """For a child whose left side is at x = left, mirrored or not, the x of a column for each of its pieces,
    each the leftmost that keeps clear of taken and of the others (as the assembly will seek it), by
    (terminal, index), and the spans that these and the child's Metal3 hold; None where one does not fit."""
    bbox = placed.cell.dbbox()

    def span_of(low, high):
        # low and high from the child's own left side
        return (left + bbox.width() - high, left + bbox.width() - low) if mirror else (left + low, left + high)

    metal3 = [span_of(low, high) for low, high in metal3_spans(drawing, placed.cell)]
    if clashes(metal3, taken, space):
        return None
    chosen, centres = [], {}
    pieces = [((terminal, index), span_of(piece.box.left - bbox.left, piece.box.right - bbox.left))
              for terminal, boxes in placed.reachable().items() for index, piece in enumerate(boxes)
              if piece.layer != "Metal3"]
    for key, (low, high) in sorted(pieces, key=lambda item: item[1][1] - item[1][0]):
        centre = drawing.snap(low + WIDTH / 2)
        while centre <= high - WIDTH / 2 + 1e-9:
            span = (centre - WIDTH / 2, centre + WIDTH / 2)
            if not clashes([span], taken + chosen, space):
                chosen.append(span)
                centres[key] = centre
                break
            centre = drawing.snap(centre + PITCH / 2)
        else:
            return None
    return centres, metal3 + chosen


class Sides:
    """The children of the two sides of the block, placed from the bottom up in rows, the right side the mirror
    image of the left one. Each row lists pairs of a left and a right child, either of which may be missing;
    both are planned in the left side's frame, at the least distance from its outer edge at which a column of
    each of their pieces keeps clear of the columns of the children below on either side and of the bands
    reserved for the children above, so that the mirrored plan holds on the right too."""

    def __init__(self, drawing, reserved):
        self.drawing = drawing
        self.taken = list(reserved)
        self.space = drawing.rule("Mn_b") + 0.05
        self.plan = []
        self.y = 0.0
        self.width = 0.0

    def row(self, pairs, start=0.0):
        x = start
        height = 0.0
        for pair in pairs:
            children = [child for child in pair if child is not None]
            while True:
                found = [columns_at(self.drawing, placed, x, False, self.taken, self.space)
                         for placed, _ in children]
                if all(each is not None for each in found):
                    break
                x = self.drawing.snap(x + 0.1)
            centres = []
            for each in found:
                centres.append(each[0])
                self.taken += each[1]
            self.plan.append((pair, [centres.pop(0) if child is not None else None for child in pair], x, self.y))
            width = max(placed.cell.dbbox().width() for placed, _ in children)
            height = max([height] + [placed.cell.dbbox().height() for placed, _ in children])
            x = self.drawing.snap(x + width + CHILD_GAP)
            self.width = max(self.width, x - CHILD_GAP)
        self.y = self.drawing.snap(self.y + height + CHILD_GAP)

    def at(self, pair, x):
        self.plan.append((pair, [{}, {}], x, self.y))
        box = pair[0][0].cell.dbbox()
        self.width = max(self.width, x + box.width())
        self.y = self.drawing.snap(self.y + box.height() + CHILD_GAP)

    def place(self, block, preferred, axis):
        """Place both sides about the axis; preferred gets the planned x of each piece's column, by the piece's
        net and box."""
        for pair, centres, x, y in self.plan:
            for side, child in enumerate(pair):
                if child is None:
                    continue
                placed, nets = child
                width = placed.cell.dbbox().width()
                left = self.drawing.snap(2 * axis - x - width) if side else x
                before = {net: len(pieces) for net, pieces in block.pieces.items()}
                block.place(placed, left, y, nets, mirror=bool(side))
                for terminal, boxes in placed.reachable().items():
                    net = nets.get(terminal, terminal)
                    start = before.get(net, 0)
                    for index in range(len(boxes)):
                        if (terminal, index) in centres[side]:
                            centre = centres[side][(terminal, index)]
                            key = (net, piece_key(block.pieces[net][start + index]))
                            preferred[key] = self.drawing.snap(2 * axis - centre) if side else centre
                    before[net] = start + len(boxes)


def strap(drawing, block, net, child):
    """Join the Metal3 stub of net that the child named child brings, which must lie at x beyond the net's
    output-unit column, to that column by a Metal4 strap at the stub's height, and drop the stub from the pieces
    that the router joins."""
    pieces = block.pieces[net]
    columns = [piece for piece in pieces if piece.layer == "Metal3" and piece.box.height() > 50.0]
    stubs = [piece for piece in pieces if piece.layer == "Metal3" and piece.box.height() <= 50.0
             and any(inst.cell.name == child and inst.dbbox().contains(piece.box.center())
                     for inst in block.cell.each_inst())]
    if len(columns) != 1 or len(stubs) != 1:
        raise AssemblyError(f"{net} has {len(columns)} unit columns and {len(stubs)} stubs of {child}, one each "
                            f"expected")
    column, stub = columns[0].box, stubs[0].box
    y = drawing.snap(stub.center().y)
    if not column.bottom + WIDTH <= y <= column.top - WIDTH:
        raise AssemblyError(f"the stub of {net} at y {y:.3f} lies beside no part of its unit column")
    x_column, x_stub = drawing.snap(column.center().x), drawing.snap(stub.center().x)
    left, right = min(x_column, x_stub) - WIDTH / 2, max(x_column, x_stub) + WIDTH / 2
    box = db.DBox(left, y - WIDTH / 2, right, y + WIDTH / 2)
    # the strap may run along the child's own Metal4 of the net, the shape under the stub; no other Metal4 may
    # come closer than the space rule
    dbu = drawing.layout.dbu
    grow = drawing.rule("Mn_b") - 1e-4
    near = block.obstacles["Metal4"].interacting(db.Region(box.enlarged(grow, grow).to_itype(dbu)))
    own = db.Region(db.DBox(x_stub - 1e-3, y - 1e-3, x_stub + 1e-3, y + 1e-3).to_itype(dbu))
    if not near.not_interacting(own).is_empty():
        raise AssemblyError(f"the strap of {net} at y {y:.3f} meets Metal4 of a child")
    drawn = drawing.box(block.cell, "Metal4", box)
    block.obstacles["Metal4"].insert(db.Region(drawn.to_itype(drawing.layout.dbu)))
    for x in (x_column, x_stub):
        block._cut("Via3", x, y)
    pieces.remove(stubs[0])


def piece_key(piece):
    box = piece.box
    return round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)


def draw(drawing=None):
    drawing = drawing or Drawing(load_kit())
    entry = block_entry("track_hold", table_of("track_hold"))
    block = Assembly(drawing, "track_hold", entry["ports"], named=entry.get("named", ()))
    parts = Children(drawing, PRIMITIVES)
    # R1 is the size of the first stage's degeneration resistors, which that cell draws flat; a cell of R1's
    # own under the size's name would make the kit's LVS read those as subcircuits in the first stage too
    parts.entries["th_r1"] = dict(parts.entries["res_w1_l10p1_s3"], name="th_r1")

    unit = th_outunit.draw(drawing).placed()
    units = units_column(drawing, unit, 5, "th_outunits")
    stage1 = th_stage1.draw(drawing).placed()
    cmfb_main = th_cmfb_main.draw(drawing).placed()
    cmfb_aux = th_cmfb_aux.draw(drawing).placed()
    bias = th_bias.draw(drawing).placed()
    clock = th_clock.draw(drawing).placed()
    # the capacitors from voc to mid, about 0.5 pF each, well above the wiring on mid and voc
    ccm = mim(drawing, "th_ccm", 8.2)

    def switch(name, a, b, phase):
        return parts[name], {"a": a, "b": b, "en": phase, "enb": f"{phase}_b"}

    # the children of both sides with their nets, p on the left and n on the right as mirror images
    def both(name_or_placed, nets_p, nets_n):
        placed = parts[name_or_placed] if isinstance(name_or_placed, str) else name_or_placed
        return (placed, nets_p), (placed, nets_n)

    def switches(name, a, b, phase):
        return both(name, *[{"a": a[side], "b": b[side], "en": phase, "enb": f"{phase}_b"} for side in (0, 1)])

    # the auxiliary unit sits below the column of main units, its port columns beside theirs
    aux_x = 4.4
    reserved = metal3_spans(drawing, units.cell) + [(aux_x + low, aux_x + high)
                                                     for low, high in metal3_spans(drawing, unit.cell)]
    sides = Sides(drawing, reserved)
    # the bias in the bottom row of the left side: its nets are DC and reach the core and the strip above the
    # channel over the trunks, clear of the common-mode loops' nets
    sides.row([((bias, {"ibias": "ibias", "ncas": "ncas", "pcas": "pcas", "pb": "pb", "en": "en", "en_b": "en_b"}),
                None)], start=4.4)
    sides.row([both("res_w1_l28p9_s20", {"a": "voc_p", "b": "g3p"}, {"a": "voc_n", "b": "offset3_a"})], start=4.4)
    sides.row([both("res_w1_l12p5_s8", {"a": "aux_gate_p", "b": "czp"}, {"a": "aux_gate_n", "b": "czn"}),
               both("th_r1", {"a": "g3p", "b": "mid"}, {"a": "offset3_a", "b": "mid"})], start=4.4)
    battery = parts["res_w1_l9p5_s2"]
    sides.row([((battery, {"a": "offset1_a", "b": "offset1_b"}), (battery, {"a": "offset2_a", "b": "offset2_b"})),
               (None, (battery, {"a": "offset3_a", "b": "offset3_b"})),
               both(ccm, {"top": "voc_p", "bottom": "mid"}, {"top": "voc_n", "bottom": "mid"})], start=4.4)
    sides.at(both(unit, {"g": "aux_gate_p", "out": "voc_p", "nb": "ibias"},
                  {"g": "aux_gate_n", "out": "voc_n", "nb": "ibias"}), aux_x)
    sides.at(both(units, {"g": "g6p", "out": "outp", "nb": "ibias"}, {"g": "g6n", "out": "outn", "nb": "ibias"}), 0.0)
    # the switches last, right below the channel, so that their phases reach them over short columns
    sides.row([switches("tgate_n4_p8", ("inp", "inn"), ("offset1_a", "g1n"), "trk"),
               switches("tgate_n4_p8", ("vcm", "vcm"), ("offset1_a", "g1n"), "hld"),
               switches("tgate_n4_p8", ("fbp", "fbn"), ("g2p", "offset2_a"), "trk")], start=4.4)
    sides.row([switches("tgate_n4_p8", ("vcm", "vcm"), ("g2p", "offset2_a"), "hld"),
               switches("tgate_n2_p4", ("a", "b"), ("g6p", "g6n"), "trk"),
               switches("tgate_n2_p4", ("a", "b"), ("aux_gate_p", "aux_gate_n"), "hld"),
               # Rc beside the track switch that drives g6, both next to the output units' gate columns
               both("res_w1_l11p9_s3", {"a": "g6p", "b": "ccp"}, {"a": "g6n", "b": "ccn"})], start=4.4)
    side_width = sides.width

    # the centre: C_coc, Cc and the first stage, on the axis
    coc = parts["cap_u12p9_ab_ba"]
    cc = parts["cap_u9p2_abba_baab"]
    # Cc sits off the axis, its columns passing left of the first stage's
    clearance = 5.0
    axis = drawing.snap(side_width + CHILD_GAP + clearance + stage1.cell.dbbox().width() / 2)
    x_stage1 = drawing.snap(axis - stage1.cell.dbbox().width() / 2)
    x_cc = drawing.snap(x_stage1 - clearance)
    # C_coc's columns rise through a gap between the first stage's port columns
    x_coc = drawing.snap(x_stage1 + 7.85)
    # the stack ends level with the sides' top row, right below the channel, so that the first stage's columns
    # to the channel stay short and the Miller capacitor lies level with the output units
    height = sum(placed.cell.dbbox().height() for placed in (coc, cc, stage1)) + 2 * CHILD_GAP
    y = drawing.snap(max(0.0, sides.y - CHILD_GAP - height))
    box = block.place(coc, x_coc, y, {"a_top": "czp", "a_bottom": "voc_p", "b_top": "czn", "b_bottom": "voc_n"})
    box = block.place(cc, x_cc, box.top + CHILD_GAP, {"a_top": "ccp", "a_bottom": "outp", "b_top": "ccn",
                                                      "b_bottom": "outn"})
    block.place(stage1, x_stage1, box.top + CHILD_GAP,
                {"g1p": "offset1_b", "g1n": "g1n", "g2p": "g2p", "g2n": "offset2_b", "g3p": "g3p", "g3n": "offset3_b",
                 "a": "a", "b": "b", "cmc": "cmc", "ibias": "ibias", "ncas": "ncas", "pcas": "pcas", "pb": "pb"})

    preferred = {}
    sides.place(block, preferred, axis)

    # the Miller capacitor's output plates reach the output units' columns beside them over a Metal4 strap at the
    # plate's stub, not over a column up to the channel and a trunk back (the outputs' wiring sets a pole of the
    # main common-mode loop)
    for net in ("outp", "outn"):
        strap(drawing, block, net, cc.cell.name)

    # the channel, and above it the CMFB amplifiers with their switches and the clock strip in its substrate
    # ring, their ports facing down, each moved along until its columns miss those coming up from the core
    channel = drawing.snap(block.extent().top + CHANNEL_GAP)
    ceiling = drawing.snap(channel + TRACKS * PITCH)
    top = drawing.snap(ceiling + CHILD_GAP)
    rising = [(piece.box.left, piece.box.right) for pieces in block.pieces.values() for piece in pieces
              if piece.layer == "Metal3" or piece.box.width() < NARROW]
    rising += [(centre - WIDTH / 2, centre + WIDTH / 2) for centre in preferred.values()]
    space = drawing.rule("Mn_b") + 0.05

    def clear_x(placed, x, way=0):
        # the nearest x, either way or only the given one, at which the child's pieces, whose columns come
        # down, miss the rising ones
        left = placed.cell.dbbox().left
        spans = [(piece.box.left - left, piece.box.right - left) for pieces in placed.reachable().values()
                 for piece in pieces]
        for step in range(2000):
            if way:
                shifted = drawing.snap(x + way * step * 0.1)
            else:
                shifted = drawing.snap(x + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
            if not clashes([(shifted + low, shifted + high) for low, high in spans], rising, space):
                return shifted
        raise AssemblyError(f"no place for {placed.cell.name} above the channel")

    def columns_down(placed, x):
        # for a child above the channel with its left side at x, a column x for each of its pieces, each the
        # nearest to the piece's centre that keeps clear of the rising columns and of the others; None where
        # one does not fit
        left = placed.cell.dbbox().left
        chosen = []
        for pieces in placed.reachable().values():
            for piece in pieces:
                low, high = x + piece.box.left - left, x + piece.box.right - left
                centre = drawing.snap((low + high) / 2)
                candidates = []
                step = 0
                while True:
                    offsets = [step * PITCH / 2] if step == 0 else [step * PITCH / 2, -step * PITCH / 2]
                    inside = [drawing.snap(centre + offset) for offset in offsets
                              if low + WIDTH / 2 - 1e-9 <= centre + offset <= high - WIDTH / 2 + 1e-9]
                    if not inside and step * PITCH / 2 > high - low:
                        break
                    candidates += inside
                    step += 1
                for candidate in candidates:
                    span = (candidate - WIDTH / 2, candidate + WIDTH / 2)
                    if not clashes([span], rising + [(c - WIDTH / 2, c + WIDTH / 2) for c in chosen], space):
                        chosen.append(candidate)
                        break
                else:
                    return None
        return chosen

    def place_top(placed, x, way, nets, flip=False):
        """Place a child above the channel at the first x from x, the given way or either way when way is 0, at
        which every piece has a column down to the channel, and keep those columns for the router."""
        for step in range(4000):
            if way:
                shifted = drawing.snap(x + way * step * 0.1)
            else:
                shifted = drawing.snap(x + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
            columns = columns_down(placed, shifted)
            if columns is not None:
                break
        else:
            raise AssemblyError(f"no place for {placed.cell.name} above the channel")
        before = {net: len(pieces) for net, pieces in block.pieces.items()}
        box = block.place(placed, shifted, top, nets, flip=flip)
        order = iter(columns)
        for terminal, boxes in placed.reachable().items():
            net = nets.get(terminal, terminal)
            start = before.get(net, 0)
            for index in range(len(boxes)):
                centre = next(order)
                preferred[(net, piece_key(block.pieces[net][start + index]))] = centre
                rising.append((centre - WIDTH / 2, centre + WIDTH / 2))
            before[net] = start + len(boxes)
        return box

    # above the channel, from the left: the auxiliary CMFB amplifier, its hold switch, the main one's track switch
    # and the main CMFB amplifier, so that cmm and cma stay short, cmc reaches the first stage's cmc column over a
    # short trunk and the outputs' sense columns drop straight onto their trunks; then the clock strip in its
    # substrate ring
    scm, scm_nets = switch("tgate_n2_p4", "cmm", "cmc", "trk")
    hcm, hcm_nets = switch("tgate_n2_p4", "cma", "cmc", "hld")
    box_aux = place_top(cmfb_aux, 0.0, 1, {"in": "mid", "ref": "vcm", "out": "cma", "nb": "ibias"}, flip=True)
    box_hcm = place_top(hcm, box_aux.right + CHILD_GAP, 1, hcm_nets)
    box_scm = place_top(scm, box_hcm.right + CHILD_GAP, 1, scm_nets)
    box_main = place_top(cmfb_main, box_scm.right + CHILD_GAP, 1, {"inp": "outp", "inn": "outn", "ref": "vcm",
                                                                  "out": "cmm", "nb": "ibias", "pcas": "pcas"},
                         flip=True)

    strip = clock.cell.dbbox()
    inner = db.DBox(0, 0, strip.width() + 2 * RING_CLEARANCE, strip.height() + 2 * RING_CLEARANCE)
    ring = guard_ring(drawing, "substrate", inner, RING_WIDTH, name="th_clock_ring")
    ring_width = ring.cell.dbbox().width()
    offset = drawing.snap((ring_width - strip.width()) / 2)
    x_clock = clear_x(clock, drawing.snap(box_main.right + CHILD_GAP + offset), 1)
    ring_box = block.place(ring, x_clock - offset, top, {})
    block.place(clock, x_clock, ring_box.bottom + drawing.snap((ring_box.height() - strip.height()) / 2),
                {"clk": "clk", "en": "en", "trk": "trk", "trk_b": "trk_b", "hld": "hld", "hld_b": "hld_b",
                 "en_b": "en_b"}, flip=True)

    # nets whose pieces leave the least choice first
    def narrowest(net):
        return min(piece.box.width() for piece in block.pieces[net])

    # the output stages' gates and the Miller capacitor's top plates float while holding, and they and the
    # first stage's outputs carry the capacitance that lowers the crossover most, so their trunks lie above the
    # vss trunk, each with an empty track on either side
    bands = {None: (0, SIGNAL_TRACKS), "vss": (SIGNAL_TRACKS, SIGNAL_TRACKS + SUPPLY_TRACKS)}
    for index, nets in enumerate(ISOLATED):
        track = SIGNAL_TRACKS + SUPPLY_TRACKS + 1 + 2 * index
        bands.update({net: (track, track + 1) for net in nets})
    supply = SIGNAL_TRACKS + SUPPLY_TRACKS + 1 + 2 * len(ISOLATED)
    bands["vdd"] = (supply, supply + SUPPLY_TRACKS)
    bands.update({net: (supply + SUPPLY_TRACKS, TRACKS) for net in PHASES})
    def prefer(net, piece):
        # the ring's long sides reach the channel at their right end, clear of the columns rising in the middle
        if piece.box.width() > 50.0:
            return drawing.snap(piece.box.right - 2.0)
        return preferred.get((net, piece_key(piece)))

    # each net of the left side right before its twin of the right side, so that packing gives both one track
    order = []
    for net in sorted(block.pieces, key=lambda net: (round(narrowest(net), 2), net)):
        if net in order:
            continue
        order.append(net)
        if TWINS.get(net) in block.pieces:
            order.append(TWINS[net])
    block.route(order=order, channel=channel,
                ceiling=ceiling, packed=True, prefer=prefer, bands=bands, whole=("vss", "vdd"))
    return block


if __name__ == "__main__":
    print(f"wrote {write_block(draw())}")
