import klayout.db as db

from .devices import DeviceError, check_mos, place_mos
from .geometry import Placed
from .kit import KitError

TRACK = 0.30
TRACK_SPACE = 0.30
SEGMENT_GAP = 0.42
RING_GAP = 0.50
BULK = {"n": "vss", "p": "vdd"}
# the n+ rings keep the width that NBL.a sets for the kit's ntap1, so that an ntap1 can stand in for a ring side
NTAP_WIDTH = 1.0


class PrimitiveError(ValueError):
    pass


def _check_width(drawing, width, tap="p"):
    least = drawing.rule("Cnt_a") + 2 * drawing.rule("Cnt_c")
    if width < least - 1e-9:
        raise PrimitiveError(f"ring width {width} um is below {least:.2f} um, one contact with its enclosure")
    if tap == "n" and width < NTAP_WIDTH - 1e-9:
        raise PrimitiveError(f"n+ ring width {width} um is below {NTAP_WIDTH} um, the width of an ntap1")
    if not drawing.kit.on_grid(width):
        raise PrimitiveError(f"ring width {width} um is off the {drawing.kit.grid} um grid")


def _check_fingers(fingers):
    if not isinstance(fingers, int) or fingers < 1:
        raise DeviceError(f"finger count {fingers!r} is not a whole number of at least 1")


def _sides(inner, width):
    outer = inner.enlarged(width, width)
    return outer, [
        db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        db.DBox(outer.left, inner.top, outer.right, outer.top),
        db.DBox(outer.left, inner.bottom, inner.left, inner.top),
        db.DBox(inner.right, inner.bottom, outer.right, inner.top),
    ]


def draw_ring(drawing, cell, tap, inner, width):
    """One diffusion ring around inner: tap 'p' is p+ in the substrate, 'n' is n+ for an n-well."""
    _check_width(drawing, width, tap)
    outer, sides = _sides(inner, width)
    dbu = drawing.layout.dbu
    ring = db.Region(outer.to_itype(dbu)) - db.Region(inner.to_itype(dbu))
    cell.shapes(drawing.index("Activ")).insert(ring)
    cell.shapes(drawing.index("Metal1")).insert(ring)
    if tap == "p":
        grow = drawing.rule("pSD_c1")
        implant = db.Region(outer.enlarged(grow, grow).to_itype(dbu)) - db.Region(inner.enlarged(-grow, -grow).to_itype(dbu))
        cell.shapes(drawing.index("pSD")).insert(implant)
    space = drawing.rule("Cnt_b1")
    enclosure = drawing.rule("Cnt_c")
    for index, side in enumerate(sides):
        if index >= 2:
            side = db.DBox(side.left, side.bottom + space / 2, side.right, side.top - space / 2)
        drawing.contacts(cell, side, enclosure)
    return outer, sides


def _ring_well(drawing, cell, inner, width, filled):
    grow = drawing.rule("NW_e")
    outer = inner.enlarged(width + grow, width + grow)
    if filled:
        drawing.box(cell, "NWell", outer)
    else:
        dbu = drawing.layout.dbu
        hole = inner.enlarged(-grow, -grow)
        cell.shapes(drawing.index("NWell")).insert(db.Region(outer.to_itype(dbu)) - db.Region(hole.to_itype(dbu)))
    return outer


def _draw_guard(drawing, cell, kind, inner, width):
    """The rings of one guard of the given kind around inner, labelled; returns the terminals and the ring sides."""
    terminals = {}
    tap = "n" if kind == "pmos" else "p"
    outer, sides = draw_ring(drawing, cell, tap, inner, width)
    bulk = "vdd" if kind == "pmos" else "vss"
    terminals[bulk] = drawing.label(cell, bulk, "Metal1", sides[0])
    if kind == "pmos":
        _ring_well(drawing, cell, inner, width, filled=True)
    if kind == "substrate":
        # the n-well ring keeps its own spacing to the p+ ring and the well rules
        gap = _well_gap(drawing)
        well_inner = outer.enlarged(gap, gap)
        _, well_sides = draw_ring(drawing, cell, "n", well_inner, width)
        _ring_well(drawing, cell, well_inner, width, filled=False)
        terminals["vdd"] = drawing.label(cell, "vdd", "Metal1", well_sides[0])
    return terminals, outer


def guard_ring(drawing, kind, box, width, name=None):
    """Guard ring around box: kind 'nmos' (p+ ring), 'pmos' (n-well with an n+ ring) or 'substrate'
    (p+ ring inside an n-well ring)."""
    if kind not in ("nmos", "pmos", "substrate"):
        raise PrimitiveError(f"guard ring kind {kind!r} is not nmos, pmos or substrate")
    if box.width() <= 0 or box.height() <= 0:
        raise PrimitiveError(f"enclosed box {box} is empty")
    _check_width(drawing, width, "p" if kind == "nmos" else "n")
    with drawing.new_cell(name or f"guard_{kind}") as cell:
        terminals, _ = _draw_guard(drawing, cell, kind, drawing.snapped(box), width)
    return Placed(cell, terminals)


def _well_gap(drawing):
    # n-well edge to p+ ring, plus the well's enclosure of its own n+ ring
    return drawing.snap(max(drawing.rule("NW_c"), drawing.rule("NW_d")) + drawing.rule("NW_e") + 0.3)


def _columns(boxes):
    # one box for each x, left to right
    unique = []
    for box in sorted(boxes, key=lambda box: box.left):
        if not unique or abs(unique[-1].left - box.left) > 1e-6:
            unique.append(box)
    return unique


class Row:
    """Separate PCell segments in one row, each segment with its own source, drain and gate nets."""

    def __init__(self, drawing, cell, kind, w, l, fingers, segments, x0=0.0):
        self.drawing = drawing
        self.cell = cell
        self.kind = kind
        self.strips = []
        self.gates = []
        self.instances = []
        self.implant = db.DBox()
        x = x0
        for segment in segments:
            _, device = place_mos(drawing, kind, w * fingers, l, fingers)
            active = db.DBox()
            for shape in drawing.shapes_of(device, "Activ"):
                active += shape
            trans = db.DTrans(db.DVector(drawing.snap(x - active.left), 0))
            cell.insert(db.DCellInstArray(device.cell_index(), trans))
            strips = [box for box in drawing.shapes_of(device, "Metal1") if box.height() > 0.5 * active.height()]
            unique = _columns(strips)
            if len(unique) != fingers + 1:
                raise KitError(f"{kind}mos PCell has {len(unique)} strips for {fingers} fingers")
            for index, box in enumerate(unique):
                net = segment["source"] if index % 2 == 0 else segment["drain"]
                self.strips.append((box.transformed(trans), net))
            for box in _columns(drawing.shapes_of(device, "GatPoly")):
                self.gates.append((box.transformed(trans), segment["gate"]))
            self.instances.append(device.dbbox().transformed(trans))
            for shape in drawing.shapes_of(device, "pSD"):
                self.implant += shape.transformed(trans)
            self.active_height = active.height()
            x = x + active.width() + SEGMENT_GAP
        self.bbox = db.DBox()
        for box in self.instances:
            self.bbox += box

    def nets_above(self):
        return list(dict.fromkeys(net for _, net in self.strips))

    def nets_below(self):
        return list(dict.fromkeys(net for _, net in self.gates))

    def route_strips(self, tracks):
        drawing, cell = self.drawing, self.cell
        for box, net in self.strips:
            y = tracks[net]
            xc = box.center().x
            drawing.box(cell, "Metal1", db.DBox(box.left, box.bottom, box.right, y))
            drawing.via_stack(cell, "Metal1", "Metal2", db.DBox(xc - TRACK / 2, y - TRACK / 2, xc + TRACK / 2, y + TRACK / 2), along="x")

    def route_gates(self, tracks):
        drawing, cell = self.drawing, self.cell
        cut = drawing.rule("Cnt_a")
        poly_enclosure = drawing.rule("Cnt_d")
        metal_enclosure = drawing.rule("M1_c1")
        for box, net in self.gates:
            xc = box.center().x
            y_contact = box.bottom - 0.30
            half_poly = max(box.width(), cut + 2 * poly_enclosure) / 2
            drawing.box(cell, "GatPoly", db.DBox(xc - half_poly, y_contact - cut / 2 - poly_enclosure, xc + half_poly, box.bottom + 0.01))
            drawing.box(cell, "Cont", db.DBox(xc - cut / 2, y_contact - cut / 2, xc + cut / 2, y_contact + cut / 2))
            half_metal = cut / 2 + metal_enclosure
            y = tracks[net]
            drawing.box(cell, "Metal1", db.DBox(xc - half_metal, y, xc + half_metal, y_contact + half_metal))
            drawing.via_stack(cell, "Metal1", "Metal2", db.DBox(xc - TRACK / 2, y - TRACK / 2, xc + TRACK / 2, y + TRACK / 2), along="x")

    def lowest_poly(self):
        cut = self.drawing.rule("Cnt_a")
        return min(box.bottom for box, _ in self.gates) - 0.30 - cut / 2 - self.drawing.rule("Cnt_d")


def _track_levels(top_nets, bottom_nets, active_top, lowest_poly):
    """Tracks as (net, y) from the row outwards; a net may have more than one."""
    pitch = TRACK + TRACK_SPACE
    above = [(net, active_top + 0.45 + TRACK / 2 + index * pitch) for index, net in enumerate(top_nets)]
    below = [(net, lowest_poly - 0.35 - TRACK / 2 - index * pitch) for index, net in enumerate(bottom_nets)]
    return above, below


def _nearest(tracks):
    # the track of each net next to the row, which its devices reach
    nearest = {}
    for net, y in tracks:
        nearest.setdefault(net, y)
    return nearest


def _track_box(y, left, right):
    return db.DBox(left, y - TRACK / 2, right, y + TRACK / 2)


def _ordered(nets, bulk):
    # the bulk track goes outermost, next to the ring
    return [net for net in nets if net != bulk] + [net for net in nets if net == bulk]


def _finish_tracks(drawing, cell, tracks, inner, outer, bulk, width):
    """Draw every track across inner; the bulk track runs on over the ring and is tied to both of its sides."""
    for net, y in tracks:
        if net != bulk:
            drawing.box(cell, "Metal2", _track_box(y, inner.left, inner.right))
            continue
        drawing.box(cell, "Metal2", _track_box(y, outer.left, outer.right))
        for x in (outer.left + width / 2, outer.right - width / 2):
            drawing.via_stack(cell, "Metal1", "Metal2", db.DBox(x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2), along="x")


def _row_extent(rows, above, below):
    bbox = db.DBox()
    for row in rows:
        bbox += row.bbox
    top = max(y for _, y in above) + TRACK / 2 if above else bbox.top
    bottom = min(y for _, y in below) - TRACK / 2 if below else bbox.bottom
    return db.DBox(bbox.left, min(bottom, bbox.bottom), bbox.right, max(top, bbox.top))


def transmission_gate(drawing, wn, wp, ln=None, lp=None, fingers=1, ring=0.5, well_ring=NTAP_WIDTH, name=None):
    """CMOS transmission gate: sg13_hv_nmos and sg13_hv_pmos in parallel between a and b."""
    kit = drawing.kit
    ln = kit.rule("nmosHV_minL") if ln is None else ln
    lp = kit.rule("pmosHV_minL") if lp is None else lp
    _check_fingers(fingers)
    check_mos(kit, "n", wn, ln, fingers)
    check_mos(kit, "p", wp, lp, fingers)
    _check_width(drawing, ring)
    _check_width(drawing, well_ring, "n")
    with drawing.new_cell(name or "tgate") as cell:
        terminals = _draw_tgate(drawing, cell, wn, wp, ln, lp, fingers, ring, well_ring)
    return Placed(cell, terminals)


def _draw_tgate(drawing, cell, wn, wp, ln, lp, fingers, ring, well_ring):
    segment_n = [{"source": "a", "drain": "b", "gate": "en"}]
    segment_p = [{"source": "a", "drain": "b", "gate": "enb"}]
    nrow = Row(drawing, cell, "n", wn / fingers, ln, fingers, segment_n, 0.0)
    # second row starts clear of the first ring, the gap between the rings and the second ring
    ring_pitch = nrow.bbox.width() + 2 * RING_GAP + ring + well_ring + _well_gap(drawing) + RING_GAP
    prow = Row(drawing, cell, "p", wp / fingers, lp, fingers, segment_p, nrow.bbox.left + ring_pitch)
    active_top = max(nrow.active_height, prow.active_height)
    lowest = min(nrow.lowest_poly(), prow.lowest_poly())
    above, below = _track_levels(["a", "b"], ["gate"], active_top, lowest)
    extent = _row_extent([nrow, prow], above, below)
    above, below = _nearest(above), _nearest(below)
    nrow.route_strips(above)
    prow.route_strips(above)
    nrow.route_gates({"en": below["gate"]})
    prow.route_gates({"enb": below["gate"]})
    inner_n = db.DBox(nrow.bbox.left, extent.bottom, nrow.bbox.right, extent.top).enlarged(RING_GAP, RING_GAP)
    inner_p = db.DBox(prow.bbox.left, extent.bottom, prow.bbox.right, extent.top).enlarged(RING_GAP, RING_GAP)
    outer_n, sides_n = draw_ring(drawing, cell, "p", inner_n, ring)
    outer_p, sides_p = draw_ring(drawing, cell, "n", inner_p, well_ring)
    _ring_well(drawing, cell, inner_p, well_ring, filled=True)
    terminals = {}
    for net in ("a", "b"):
        box = _track_box(above[net], inner_n.left, inner_p.right)
        drawing.box(cell, "Metal2", box)
        terminals[net] = drawing.label(cell, net, "Metal2", db.DBox(box.left, box.bottom, box.left + TRACK, box.top))
    gate_n = _track_box(below["gate"], inner_n.left, inner_n.right)
    gate_p = _track_box(below["gate"], inner_p.left, inner_p.right)
    drawing.box(cell, "Metal2", gate_n)
    drawing.box(cell, "Metal2", gate_p)
    terminals["en"] = drawing.label(cell, "en", "Metal2", db.DBox(gate_n.left, gate_n.bottom, gate_n.left + TRACK, gate_n.top))
    terminals["enb"] = drawing.label(cell, "enb", "Metal2", db.DBox(gate_p.right - TRACK, gate_p.bottom, gate_p.right, gate_p.top))
    terminals["vss"] = drawing.label(cell, "vss", "Metal1", sides_n[0])
    terminals["vdd"] = drawing.label(cell, "vdd", "Metal1", sides_p[0])
    _thick_oxide(drawing, cell, [nrow, prow])
    _implant_gates(drawing, cell, prow)
    return terminals


def _thick_oxide(drawing, cell, rows):
    for row in rows:
        box = db.DBox(row.bbox.left, row.lowest_poly() - drawing.rule("TGO_c"), row.bbox.right, row.bbox.top)
        drawing.box(cell, "ThickGateOx", box)


def _implant_gates(drawing, cell, row):
    # the PCell's pSD stops short of the gate contacts; carry it over them and close the notches between segments
    box = db.DBox(row.implant.left, row.lowest_poly() - drawing.rule("pSD_c"), row.implant.right, row.implant.top)
    drawing.box(cell, "pSD", box)


def _ringed_row(drawing, cell, row, ring_kind, width, box=None, top_nets=None, bottom_nets=None):
    """Route a row to its tracks and put it in a guard ring; box, when given, is the ring's inner size.
    The track orders default to the order of the row with the bulk outermost."""
    bulk = BULK[row.kind]
    top_nets = top_nets or _ordered(row.nets_above(), bulk)
    bottom_nets = bottom_nets or _ordered(row.nets_below(), bulk)
    above, below = _track_levels(top_nets, bottom_nets, row.active_height, row.lowest_poly())
    row.route_strips(_nearest(above))
    row.route_gates(_nearest(below))
    extent = _row_extent([row], above, below).enlarged(RING_GAP, RING_GAP)
    if box is None:
        inner = extent
    else:
        if box.width() < extent.width() - 1e-9 or box.height() < extent.height() - 1e-9:
            raise PrimitiveError(f"enclosed box {box.width()} x {box.height()} um does not hold its device, "
                                 f"which needs {extent.width():.2f} x {extent.height():.2f} um")
        center = extent.center()
        inner = drawing.snapped(db.DBox(center.x - box.width() / 2, center.y - box.height() / 2,
                                        center.x + box.width() / 2, center.y + box.height() / 2))
    terminals, outer = _draw_guard(drawing, cell, ring_kind, inner, width)
    for tracks in (above, below):
        _finish_tracks(drawing, cell, tracks, inner, outer, bulk, width)
    for net, y in above + below:
        if net == bulk:
            continue
        box_track = _track_box(y, inner.left, inner.right)
        terminals[net] = drawing.label(cell, net, "Metal2", db.DBox(box_track.left, box_track.bottom, box_track.left + TRACK, box_track.top))
    _thick_oxide(drawing, cell, [row])
    if row.kind == "p":
        _implant_gates(drawing, cell, row)
    return terminals


def common_centroid_pair(drawing, kind, w, l, fingers=2, pattern="ABBA", dummies=1, ring=None, name=None):
    """Two matched devices A and B in one row after pattern, with dummies at both ends, inside their guard ring.
    Each device has fingers gate fingers of width w, shared equally among its segments of the pattern."""
    if kind not in ("n", "p"):
        raise PrimitiveError(f"pair kind {kind!r} is not n or p")
    pattern = pattern.upper()
    if not pattern or set(pattern) - {"A", "B"}:
        raise PrimitiveError(f"pattern {pattern!r} is not made of A and B")
    if pattern.count("A") != pattern.count("B"):
        raise PrimitiveError(f"pattern {pattern!r} gives A and B different sizes")
    if not _centroid_matched(pattern):
        raise PrimitiveError(f"pattern {pattern!r} does not share one centroid")
    if not isinstance(dummies, int) or dummies < 1:
        raise PrimitiveError("a row needs at least one dummy at each end")
    tap = "p" if kind == "n" else "n"
    if ring is None:
        ring = 0.5 if tap == "p" else NTAP_WIDTH
    _check_width(drawing, ring, tap)
    _check_fingers(fingers)
    segments_a = pattern.count("A")
    if fingers % segments_a:
        raise PrimitiveError(f"{fingers} fingers a device do not share out over the {segments_a} segments of {pattern}")
    per_segment = fingers // segments_a
    check_mos(drawing.kit, kind, w * per_segment, l, per_segment)
    bulk = BULK[kind]
    nets = {"A": {"source": "s", "drain": "da", "gate": "ga"},
            "B": {"source": "s", "drain": "db", "gate": "gb"}}
    dummy = {"source": bulk, "drain": bulk, "gate": bulk}
    segments = [dummy] * dummies + [nets[letter] for letter in pattern] + [dummy] * dummies
    with drawing.new_cell(name or f"pair_{kind}") as cell:
        row = Row(drawing, cell, kind, w, l, per_segment, segments, 0.0)
        # bulk tracks on both sides of each signal group give da and db, ga and gb the same neighbours
        terminals = _ringed_row(drawing, cell, row, "nmos" if kind == "n" else "pmos", ring,
                                top_nets=[bulk, "da", "s", "db", bulk], bottom_nets=[bulk, "ga", "gb", bulk])
    return Placed(cell, terminals)


def guarded_device(drawing, kind, box, width, w, l, fingers=1, name=None):
    """A guard ring of the given kind around box, with one device in the middle whose body it ties."""
    if kind not in ("nmos", "pmos", "substrate"):
        raise PrimitiveError(f"guard ring kind {kind!r} is not nmos, pmos or substrate")
    _check_width(drawing, width, "p" if kind == "nmos" else "n")
    _check_fingers(fingers)
    device = "p" if kind == "pmos" else "n"
    check_mos(drawing.kit, device, w, l, fingers)
    with drawing.new_cell(name or f"guard_{kind}") as cell:
        row = Row(drawing, cell, device, w / fingers, l, fingers, [{"source": "s", "drain": "d", "gate": "g"}], 0.0)
        terminals = _ringed_row(drawing, cell, row, kind, width, box=box)
    return Placed(cell, terminals)


def _centroid_matched(pattern):
    positions = {letter: [i for i, c in enumerate(pattern) if c == letter] for letter in "AB"}
    centres = [sum(p) / len(p) for p in positions.values()]
    return abs(centres[0] - centres[1]) < 1e-9
