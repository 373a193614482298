import klayout.db as db

from ..devices import place_mos
from ..geometry import Terminal
from ..kit import KitError
from .base import BULK, RING_GAP, SEGMENT_GAP, TRACK, TRACK_SPACE, PrimitiveError
from .guards import draw_guard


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
                raise KitError(f"{kind} PCell has {len(unique)} strips for {fingers} fingers")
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


def track_levels(top_nets, bottom_nets, active_top, lowest_poly):
    """Tracks as (net, y) from the row outwards; a net may have more than one."""
    pitch = TRACK + TRACK_SPACE
    above = [(net, active_top + 0.45 + TRACK / 2 + index * pitch) for index, net in enumerate(top_nets)]
    below = [(net, lowest_poly - 0.35 - TRACK / 2 - index * pitch) for index, net in enumerate(bottom_nets)]
    return above, below


def nearest(tracks):
    # the track of each net next to the row, which its devices reach
    nearest = {}
    for net, y in tracks:
        nearest.setdefault(net, y)
    return nearest


def track_box(y, left, right):
    return db.DBox(left, y - TRACK / 2, right, y + TRACK / 2)


def ordered(nets, bulk):
    # the bulk track goes outermost, next to the ring
    return [net for net in nets if net != bulk] + [net for net in nets if net == bulk]


def finish_tracks(drawing, cell, tracks, inner, outer, bulk, width):
    """Draw every track across inner; the bulk track runs on over the ring and is tied to both of its sides."""
    for net, y in tracks:
        if net != bulk:
            drawing.box(cell, "Metal2", track_box(y, inner.left, inner.right))
            continue
        drawing.box(cell, "Metal2", track_box(y, outer.left, outer.right))
        for x in (outer.left + width / 2, outer.right - width / 2):
            drawing.via_stack(cell, "Metal1", "Metal2", db.DBox(x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2), along="x")


def row_extent(rows, above, below):
    bbox = db.DBox()
    for row in rows:
        bbox += row.bbox
    top = max(y for _, y in above) + TRACK / 2 if above else bbox.top
    bottom = min(y for _, y in below) - TRACK / 2 if below else bbox.bottom
    return db.DBox(bbox.left, min(bottom, bbox.bottom), bbox.right, max(top, bbox.top))


def thick_oxide(drawing, cell, rows, joined=False):
    """One box over each row, or with joined one box over rows that lie closer than TGO.e."""
    boxes = [db.DBox(row.bbox.left, row.lowest_poly() - drawing.rule("TGO_c"), row.bbox.right, row.bbox.top)
             for row in rows]
    if joined:
        whole = db.DBox()
        for box in boxes:
            whole += box
        boxes = [whole]
    for box in boxes:
        drawing.box(cell, "ThickGateOx", box)


def implant_gates(drawing, cell, row):
    # the PCell's pSD stops short of the gate contacts; carry it over them and close the notches between segments
    box = db.DBox(row.implant.left, row.lowest_poly() - drawing.rule("pSD_c"), row.implant.right, row.implant.top)
    drawing.box(cell, "pSD", box)


def ringed_row(drawing, cell, rows, ring_kind, width, box=None, top_nets=None, bottom_nets=None, inner_nets=()):
    """Route rows of one kind to shared tracks and put them in a guard ring; box, when given, is the ring's
    inner size. The track orders default to the order of the rows with the bulk outermost. Nets in inner_nets
    get no label."""
    if isinstance(rows, Row):
        rows = [rows]
    bulk = BULK[rows[0].kind]
    nets_above = [net for row in rows for net in row.nets_above()]
    nets_below = [net for row in rows for net in row.nets_below()]
    top_nets = top_nets or ordered(list(dict.fromkeys(nets_above)), bulk)
    bottom_nets = bottom_nets or ordered(list(dict.fromkeys(nets_below)), bulk)
    active_top = max(row.active_height for row in rows)
    lowest = min(row.lowest_poly() for row in rows)
    above, below = track_levels(top_nets, bottom_nets, active_top, lowest)
    for row in rows:
        row.route_strips(nearest(above))
        row.route_gates(nearest(below))
    extent = row_extent(rows, above, below).enlarged(RING_GAP, RING_GAP)
    if box is None:
        inner = extent
    else:
        if box.width() < extent.width() - 1e-9 or box.height() < extent.height() - 1e-9:
            raise PrimitiveError(f"enclosed box {box.width()} x {box.height()} um does not hold its device, "
                                 f"which needs {extent.width():.2f} x {extent.height():.2f} um")
        center = extent.center()
        inner = drawing.snapped(db.DBox(center.x - box.width() / 2, center.y - box.height() / 2,
                                        center.x + box.width() / 2, center.y + box.height() / 2))
    terminals, outer = draw_guard(drawing, cell, ring_kind, inner, width)
    for tracks in (above, below):
        finish_tracks(drawing, cell, tracks, inner, outer, bulk, width)
    for net, y in above + below:
        if net == bulk or net in inner_nets or net in terminals:
            continue
        box_track = track_box(y, inner.left, inner.right)
        terminals[net] = drawing.label(cell, net, "Metal2", db.DBox(box_track.left, box_track.bottom, box_track.left + TRACK, box_track.top))
    thick_oxide(drawing, cell, rows, joined=True)
    for row in rows:
        if row.kind == "pmos":
            implant_gates(drawing, cell, row)
    return terminals, inner, above, below


def row_pieces(terminals, inner, tracks, bulk, inner_nets=()):
    """Each signal track across the inside of the ring, and the labelled ring sides, by net."""
    pieces = {}
    for net, y in tracks:
        if net == bulk or net in inner_nets:
            continue
        pieces.setdefault(net, []).append(Terminal("Metal2", track_box(y, inner.left, inner.right)))
    for net, terminal in terminals.items():
        pieces.setdefault(net, [terminal])
    return pieces
