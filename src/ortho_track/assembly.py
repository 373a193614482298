import klayout.db as db

from .geometry import Placed, Terminal
from .kit import METALS

# Metal3 columns run vertically and Metal4 trunks horizontally, both at one width and pitch
WIDTH = 0.30
PITCH = 0.60
# least length of a column, which keeps it above Metal3's least area with a via at each end
LEAST_RUN = 0.60
# trunks start this far above the highest child
CHANNEL_GAP = 1.0
LABELS = ("pin", "text")
SUPPLIES = ("vdd", "vss")


class AssemblyError(ValueError):
    pass


def strip_labels(drawing, cell):
    """Remove pins and texts from cell and every cell below it, so that only the level above names nets."""
    layers = [drawing.index(metal, purpose) for metal in METALS for purpose in LABELS]
    for index in [cell.cell_index()] + list(cell.called_cells()):
        for layer in layers:
            drawing.layout.cell(index).shapes(layer).clear()


def _crosses(box, x):
    return box.left + WIDTH / 2 - 1e-9 <= x <= box.right - WIDTH / 2 + 1e-9


def landings(pieces):
    # heights at which a column lands on Metal1 and needs a Metal2 pad
    return [piece.box.center().y for piece in pieces if piece.layer == "Metal1"]


class Assembly:
    """A cell of placed child cells whose nets meet on Metal3 columns, and where one column cannot reach every
    piece of a net, on a Metal4 trunk in a channel above the children."""

    def __init__(self, drawing, name, ports, named=()):
        """named lists inner nets that get a text label, without a pin, where they are routed."""
        if len(set(ports)) != len(ports):
            raise AssemblyError(f"cell {name} names a port twice")
        if set(named) & set(ports):
            raise AssemblyError(f"cell {name} names {sorted(set(named) & set(ports))[0]} as a port and an inner net")
        self.drawing = drawing
        self.cell = drawing.layout.create_cell(name)
        self.ports = list(ports)
        self.named = list(named)
        self.tracks = []
        self.pieces = {}
        self.obstacles = {metal: db.Region() for metal in ("Metal2", "Metal3", "Metal4")}
        self.columns = []
        self.trunks = 0
        self.labels = {}

    def place(self, placed, x, y, nets, mirror=False, flip=False):
        """Place a child with its lower left corner at (x, y); nets maps each of its terminals to a net of this
        cell. A supply terminal keeps its name unless mapped. With mirror the child is flipped about its
        vertical axis, with flip about its horizontal one, so that its top faces down."""
        drawing = self.drawing
        reachable = placed.reachable()
        unknown = sorted(set(nets) - set(reachable))
        if unknown:
            raise AssemblyError(f"{placed.cell.name} has no terminal {unknown[0]}")
        missing = sorted(net for net in reachable if net not in nets and net not in SUPPLIES)
        if missing:
            raise AssemblyError(f"terminal {missing[0]} of {placed.cell.name} is given no net")
        strip_labels(drawing, placed.cell)
        bbox = placed.cell.dbbox()
        if mirror and flip:
            trans = db.DTrans(db.DTrans.R180, db.DVector(drawing.snap(x + bbox.right), drawing.snap(y + bbox.top)))
        elif flip:
            trans = db.DTrans(db.DTrans.M0, db.DVector(drawing.snap(x - bbox.left), drawing.snap(y + bbox.top)))
        elif mirror:
            trans = db.DTrans(db.DTrans.M90, db.DVector(drawing.snap(x + bbox.right), drawing.snap(y - bbox.bottom)))
        else:
            trans = db.DTrans(db.DVector(drawing.snap(x - bbox.left), drawing.snap(y - bbox.bottom)))
        self.cell.insert(db.DCellInstArray(placed.cell.cell_index(), trans))
        for terminal, boxes in reachable.items():
            net = nets.get(terminal, terminal)
            for piece in boxes:
                self.pieces.setdefault(net, []).append(Terminal(piece.layer, piece.box.transformed(trans)))
        dbu = drawing.layout.dbu
        for metal, region in self.obstacles.items():
            shapes = db.Region(placed.cell.begin_shapes_rec(drawing.index(metal)))
            region.insert(shapes.transformed(db.ICplxTrans(db.DCplxTrans(trans), dbu)))
        return bbox.transformed(trans)

    def extent(self):
        return self.cell.dbbox()

    def route(self, order=None, channel=None, ceiling=None, packed=False, prefer=None, bands=None, whole=()):
        """Join the pieces of every net with more than one, and give every port a column to carry its label.

        The trunks lie in a channel above the children, or from the height channel up to ceiling where children
        lie above and below it; those above reach down to it. With packed, trunks whose spans keep their space
        share a track, and the children's own columns are all carried on to their trunks before any new column
        is placed, because a new column could stand in the way of one that cannot move. prefer(net, piece) may
        give the x that a piece's column should lie nearest to. bands maps a net to the tracks, from the first
        one up to before the last one, that its trunk may take, and None to those of every other net, so that
        groups of nets (clocks and the nets that they must not run beside) keep apart. A net in whole, a supply,
        takes all the tracks of its band as one wide trunk."""
        nets = order or sorted(self.pieces)
        missing = [port for port in self.ports + self.named if port not in self.pieces]
        if missing:
            raise AssemblyError(f"net {missing[0]} of {self.cell.name} reaches no child")
        channel = self.extent().top + CHANNEL_GAP if channel is None else channel
        self.channel = channel
        routed = [net for net in nets if len(self.pieces[net]) > 1 or net in self.ports + self.named]
        fixed = [net for net in routed if packed and any(piece.layer == "Metal3" for piece in self.pieces[net])]
        self.bands = bands or {}
        self.whole = {}
        for net in whole:
            low, high = self.bands.get(net, (None, None))
            if low is None or high is None:
                raise AssemblyError(f"{net} takes its whole band but has none in {self.cell.name}")
            self.whole[net] = (low, high)
        plans = {net: self._plan(net, ceiling, packed) for net in fixed}
        for net in routed:
            if net in plans:
                continue
            if self._one_column(net, self.pieces[net], prefer) is None:
                plans[net] = self._plan(net, ceiling, packed)
        for net, (y, stubs) in plans.items():
            for piece in self.pieces[net]:
                if piece.layer == "Metal3":
                    continue
                x = self._free_near(piece.box, min(piece.box.center().y, y), max(piece.box.center().y, y),
                                    landings([piece]), prefer(net, piece) if prefer else None)
                if x is None:
                    raise AssemblyError(f"no free column reaches {net} at {piece.box} in {self.cell.name}")
                self.column(net, x, [piece], top=y)
                stubs.append(x)
            self.trunk(y, stubs, self._half(net))

    def _half(self, net):
        # half the height of a net's trunk
        if net not in getattr(self, "whole", {}):
            return WIDTH / 2
        low, high = self.whole[net]
        return self.drawing.snap(((high - low) * PITCH - (PITCH - WIDTH)) / 2)

    def _plan(self, net, ceiling, packed):
        # a trunk's height, with the children's own columns carried on to it
        pieces = self.pieces[net]
        track = self._track(net, pieces, packed)
        if net in getattr(self, "whole", {}):
            low, high = self.whole[net]
            for index in range(low + 1, high):
                while len(self.tracks) <= index:
                    self.tracks.append([])
                if self.tracks[index]:
                    raise AssemblyError(f"the band of {net} is not free in {self.cell.name}")
                self.tracks[index].append((float("-inf"), float("inf")))
            self.trunks = max(self.trunks, high)
            track = (low + high - 1) / 2
        y = self.drawing.snap(self.channel + track * PITCH + WIDTH / 2)
        if ceiling is not None and y + WIDTH / 2 > ceiling:
            raise AssemblyError(f"the trunk of {net} lies above the channel's ceiling at {ceiling} in "
                                f"{self.cell.name}")
        return y, [self.extend(net, piece, y) for piece in pieces if piece.layer == "Metal3"]

    def _track(self, net, pieces, packed):
        # the lowest track of the net's band whose trunks keep their space to this net's span, or a new one
        bands = getattr(self, "bands", {})
        low, high = bands.get(net, bands.get(None, (0, None)))
        grow = WIDTH + self.drawing.rule("Mn_b")
        span = (min(piece.box.left for piece in pieces) - grow, max(piece.box.right for piece in pieces) + grow)
        while len(self.tracks) < low:
            self.tracks.append([])
        for index in range(low, len(self.tracks) if high is None else min(high, len(self.tracks))):
            spans = self.tracks[index]
            if not spans or packed and all(span[1] < left or right < span[0] for left, right in spans):
                spans.append(span)
                self.trunks = max(self.trunks, index + 1)
                return index
        index = len(self.tracks)
        if high is not None and index >= high:
            raise AssemblyError(f"the band of {net} holds no free track in {self.cell.name}")
        self.tracks.append([span])
        self.trunks = index + 1
        return index

    def extend(self, net, piece, y):
        """A child's own Metal3 column carried on up, or down, to the trunk at y."""
        drawing = self.drawing
        x = drawing.snap(piece.box.center().x)
        half = piece.box.width() / 2
        space = drawing.rule("Mn_b") + drawing.kit.grid
        if y < piece.box.bottom:
            box = db.DBox(x - half, y - WIDTH / 2, x + half, piece.box.bottom + WIDTH)
            beyond = db.DBox(x - half, y - WIDTH / 2, x + half, piece.box.bottom - space)
        else:
            box = db.DBox(x - half, piece.box.top - WIDTH, x + half, y + WIDTH / 2)
            beyond = db.DBox(x - half, piece.box.top + space, x + half, y + WIDTH / 2)
        if beyond.height() > 0 and self.blocked("Metal3", beyond):
            raise AssemblyError(f"the column of {net} at x {x:.3f} cannot reach its trunk in {self.cell.name}")
        drawn = drawing.box(self.cell, "Metal3", box)
        self.obstacles["Metal3"].insert(db.Region(drawn.to_itype(drawing.layout.dbu)))
        self._label(net, db.DBox(x - half, y - WIDTH / 2, x + half, y + WIDTH / 2))
        return x

    def _label(self, net, box):
        if net in self.labels:
            return
        if net in self.ports:
            self.labels[net] = self.drawing.label(self.cell, net, "Metal3", box)
        elif net in self.named:
            center = self.drawing.snapped(box).center()
            self.cell.shapes(self.drawing.index("Metal3", "text")).insert(db.DText(net, db.DTrans(db.DVector(
                center.x, center.y))))
            self.labels[net] = Terminal("Metal3", box)

    def placed(self):
        """The finished block as a child of another: its ports, each reachable on its labelled column."""
        cell = self.finish()
        terminals = {net: Terminal("Metal3", self._column_of(net)) for net in self.ports}
        return Placed(cell, terminals)

    def _column_of(self, net):
        label = self.labels[net].box
        dbu = self.drawing.layout.dbu
        shapes = db.Region(self.cell.shapes(self.drawing.index("Metal3"))).merged()
        for polygon in shapes.interacting(db.Region(label.to_itype(dbu))).each():
            return polygon.bbox().to_dtype(dbu)
        raise AssemblyError(f"the label of {net} lies on no Metal3 of {self.cell.name}")

    def _one_column(self, net, pieces, prefer=None):
        if any(piece.layer == "Metal3" for piece in pieces):
            return None
        left = max(piece.box.left for piece in pieces)
        right = min(piece.box.right for piece in pieces)
        if right - left < WIDTH - 1e-9:
            return None
        span = db.DBox(left, 0, right, 1)
        # a port's column runs on to the channel, so that a level above can carry it on to a trunk
        top = self.channel if net in self.ports else None
        ys = [piece.box.center().y for piece in pieces] + ([top] if top is not None else [])
        near = prefer(net, pieces[0]) if prefer else None
        x = self._free_near(span, min(ys), max(ys), landings(pieces), near)
        if x is None:
            return None
        self.column(net, x, pieces, top=top)
        return x

    def _free_near(self, span, low, high, pads, near):
        # a preferred x itself where it is free, else the free place of the search nearest to it
        if near is not None and span.left + WIDTH / 2 - 1e-9 <= near <= span.right - WIDTH / 2 + 1e-9:
            top = max(high, low + LEAST_RUN)
            box = db.DBox(near - WIDTH / 2, low - WIDTH / 2, near + WIDTH / 2, top + WIDTH / 2)
            if not self.blocked("Metal3", box) and not any(self.blocked("Metal2", self.pad(near, y)) for y in pads):
                return near
        return self.free_x(span, low, high, pads, near)

    def free_x(self, span, low, high, pads=(), near=None):
        """A column inside span that keeps its space to every Metal3 shape from low to high, and whose Metal2 pads
        at the heights in pads, where it lands on Metal1, keep theirs: the one nearest to near, or the leftmost."""
        candidates = []
        x = self.drawing.snap(span.left + WIDTH / 2)
        while x <= span.right - WIDTH / 2 + 1e-9:
            candidates.append(x)
            x = self.drawing.snap(x + PITCH / 2)
        if near is not None:
            candidates.sort(key=lambda x: abs(x - near))
        top = max(high, low + LEAST_RUN)
        for x in candidates:
            if self.blocked("Metal3", db.DBox(x - WIDTH / 2, low - WIDTH / 2, x + WIDTH / 2, top + WIDTH / 2)):
                continue
            if any(self.blocked("Metal2", self.pad(x, y)) for y in pads):
                continue
            return x
        return None

    def blocked(self, metal, box):
        # a shape closer than the metal's space
        grow = self.drawing.rule("Mn_b")
        dbu = self.drawing.layout.dbu
        area = db.Region(box.enlarged(grow - 1e-4, grow - 1e-4).to_itype(dbu))
        return not self.obstacles[metal].interacting(area).is_empty()

    def pad(self, x, y):
        # Metal2 between a Via1 and a Via2, long enough in y for Metal2's least area
        half = self.drawing.snap(self.drawing.rule("Mn_d") / WIDTH / 2 + self.drawing.kit.grid)
        return db.DBox(x - WIDTH / 2, y - half, x + WIDTH / 2, y + half)

    def column(self, net, x, pieces, top=None):
        drawing = self.drawing
        ys = [piece.box.center().y for piece in pieces] + ([top] if top is not None else [])
        bottom, high = min(ys), max(ys)
        if high - bottom < LEAST_RUN:
            high = bottom + LEAST_RUN
        box = db.DBox(x - WIDTH / 2, bottom - WIDTH / 2, x + WIDTH / 2, high + WIDTH / 2)
        drawing.box(self.cell, "Metal3", box)
        self.obstacles["Metal3"].insert(db.Region(drawing.snapped(box).to_itype(drawing.layout.dbu)))
        for piece in pieces:
            self._drop(piece, x)
        self._label(net, db.DBox(x - WIDTH / 2, high - WIDTH / 2, x + WIDTH / 2, high + WIDTH / 2))

    def _drop(self, piece, x):
        drawing = self.drawing
        y = piece.box.center().y
        if not _crosses(piece.box, x):
            raise AssemblyError(f"a column at x {x:.3f} misses the piece {piece.box}")
        if piece.layer == "Metal1":
            self._cut("Via1", x, y)
            pad = drawing.box(self.cell, "Metal2", self.pad(x, y))
            self.obstacles["Metal2"].insert(db.Region(pad.to_itype(drawing.layout.dbu)))
        elif piece.layer != "Metal2":
            raise AssemblyError(f"a column reaches Metal1 and Metal2 pieces, not {piece.layer}")
        self._cut("Via2", x, y)

    def _cut(self, via, x, y):
        size = self.drawing.via_rules(via)[0]
        self.drawing.box(self.cell, via, db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))

    def trunk(self, y, stubs, half=WIDTH / 2):
        drawing = self.drawing
        left, right = min(stubs) - WIDTH / 2, max(stubs) + WIDTH / 2
        # a trunk of one stub, a port's, is stretched to Metal4's least area
        grow = max(0.0, drawing.snap(drawing.rule("Mn_d") / WIDTH / 2 + drawing.kit.grid) - (right - left) / 2)
        box = drawing.box(self.cell, "Metal4", db.DBox(left - grow, y - half, right + grow, y + half))
        self.obstacles["Metal4"].insert(db.Region(box.to_itype(drawing.layout.dbu)))
        for x in stubs:
            self._cut("Via3", x, y)

    def finish(self):
        """The ports without a label, which must be none."""
        missing = [port for port in self.ports + self.named if port not in self.labels]
        if missing:
            raise AssemblyError(f"net {missing[0]} of {self.cell.name} has no label")
        return self.cell
