import contextlib
import importlib
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .kit import METALS, VIAS, KitError

PCELL_MODULES = {"ihp-sg13g2": "sg13g2_pycell_lib"}


def load_pcells(kit):
    # klayout's autorun registers the library; plain Python imports the kit's module itself
    library = db.Library.library_by_name(kit.library)
    if library is None:
        python = kit.klayout_path / "python"
        for path in (python, python / "pycell4klayout-api" / "source" / "python"):
            if str(path) not in sys.path:
                sys.path.append(str(path))
        try:
            importlib.import_module(PCELL_MODULES[kit.name])
        except ImportError as error:
            raise KitError(f"PCell library {kit.library} cannot be loaded from {python}: {error}") from error
        library = db.Library.library_by_name(kit.library)
    if library is None:
        raise KitError(f"PCell library {kit.library} is not registered by {PCELL_MODULES[kit.name]}")
    return library


@dataclass
class Terminal:
    layer: str
    box: db.DBox

    @property
    def center(self):
        return self.box.center()


@dataclass
class Placed:
    cell: db.Cell
    terminals: dict = field(default_factory=dict)
    # net -> every piece of metal of the net that a level above may reach, where a label marks only one
    pieces: dict = field(default_factory=dict)

    def reachable(self):
        pieces = {net: list(boxes) for net, boxes in self.pieces.items()}
        for net, terminal in self.terminals.items():
            pieces.setdefault(net, [terminal])
        return pieces


class Drawing:
    def __init__(self, kit, layout=None):
        self.kit = kit
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
        layout.technology_name = kit.technology
        self.layout = layout
        self._indexes = {}

    def index(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._indexes:
            number, datatype = self.kit.layer(name, purpose)
            self._indexes[key] = self.layout.layer(number, datatype)
        return self._indexes[key]

    def rule(self, key):
        return self.kit.rule(key)

    @contextlib.contextmanager
    def new_cell(self, name):
        """A new cell that is removed again, with the PCell variants it placed, when drawing it fails."""
        before = {each.cell_index() for each in self.layout.each_cell()}
        cell = self.layout.create_cell(name)
        try:
            yield cell
        except Exception:
            added = [each.cell_index() for each in self.layout.each_cell() if each.cell_index() not in before]
            self.layout.delete_cells(added)
            raise

    def snap(self, value):
        return self.kit.snap(value)

    def snapped(self, box):
        return db.DBox(self.snap(box.left), self.snap(box.bottom), self.snap(box.right), self.snap(box.top))

    def box(self, cell, name, box, purpose="drawing"):
        box = self.snapped(box)
        cell.shapes(self.index(name, purpose)).insert(box)
        return box

    def pcell(self, name, params):
        load_pcells(self.kit)
        cell = self.layout.create_cell(name, self.kit.library, params)
        if cell is None:
            raise KitError(f"PCell {name} is not in {self.kit.library}")
        return cell

    def shapes_of(self, cell, name, purpose="drawing"):
        region = db.Region(cell.begin_shapes_rec(self.index(name, purpose)))
        return [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]

    def array(self, box, size, space, enclosure):
        # centred square cuts, at least one, inside box less the enclosure
        inner_w = box.width() - 2 * enclosure
        inner_h = box.height() - 2 * enclosure
        if inner_w < size - 1e-9 or inner_h < size - 1e-9:
            raise KitError(f"box {box} is too small for a {size} um cut")
        count_x = max(1, int(math.floor((inner_w + space) / (size + space) + 1e-9)))
        count_y = max(1, int(math.floor((inner_h + space) / (size + space) + 1e-9)))
        span_x = count_x * size + (count_x - 1) * space
        span_y = count_y * size + (count_y - 1) * space
        x0 = self.snap(box.center().x - span_x / 2)
        y0 = self.snap(box.center().y - span_y / 2)
        cuts = []
        for i in range(count_x):
            for j in range(count_y):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                cuts.append(db.DBox(x, y, x + size, y + size))
        return cuts

    def contacts(self, cell, box, enclosure=None):
        size = self.rule("Cnt_a")
        space = self.rule("Cnt_b1")
        if enclosure is None:
            enclosure = self.rule("Cnt_c")
        for cut in self.array(box, size, space, enclosure):
            self.box(cell, "Cont", cut)

    def via_rules(self, via):
        """Cut size, cut space and the enclosures by the metal below and the metal above."""
        if via == "Via1":
            return self.rule("V1_a"), self.rule("V1_b1"), self.rule("V1_c1"), self.rule("Mn_c1")
        if via in ("Via2", "Via3", "Via4"):
            return self.rule("Vn_a"), self.rule("Vn_b1"), self.rule("Vn_c1"), self.rule("Mn_c1")
        if via == "TopVia1":
            return self.rule("TV1_a"), self.rule("TV1_b"), self.rule("TV1_c"), self.rule("TV1_d")
        if via == "TopVia2":
            return self.rule("TV2_a"), self.rule("TV2_b"), self.rule("TV2_c"), self.rule("TV2_d")
        raise KitError(f"{via} is not a via of {self.kit.name}")

    def metal_rules(self, metal):
        """Least width and least area of a metal."""
        if metal == "Metal1":
            return self.rule("M1_a"), self.rule("M1_d")
        if metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
            return self.rule("Mn_a"), self.rule("Mn_d")
        if metal == "TopMetal1":
            return self.rule("TM1_a"), 0.0
        return self.rule("TM2_a"), 0.0

    def _levels(self, bottom, top):
        for name in (bottom, top):
            if name not in METALS:
                raise KitError(f"{name} is not a metal of {self.kit.name}")
        low, high = sorted((METALS.index(bottom), METALS.index(top)))
        if low == high:
            raise KitError(f"a via stack joins two different metals, not {bottom} to itself")
        return low, high

    def pad_size(self, bottom, top):
        """Smallest square that holds one cut of every via between two metals and meets each metal's rules."""
        low, high = self._levels(bottom, top)
        size = 0.0
        for via in VIAS[low:high]:
            cut, _, below, above = self.via_rules(via)
            size = max(size, cut + 2 * max(below, above))
        for metal in METALS[low:high + 1]:
            width, area = self.metal_rules(metal)
            size = max(size, width, math.sqrt(area))
        return math.ceil(size / self.kit.grid - 1e-6) * self.kit.grid

    def via_stack(self, cell, bottom, top, box, along=None):
        """Cuts of every via between two metals inside box, and each metal over box, grown to its least area
        along x or y (by default along the longer side, x for a square)."""
        if along is None:
            along = "x" if box.width() >= box.height() - 1e-6 else "y"
        if along not in ("x", "y"):
            raise KitError(f"a pad grows along x or y, not {along!r}")
        low, high = self._levels(bottom, top)
        for level in range(low, high):
            size, space, below, above = self.via_rules(VIAS[level])
            for cut in self.array(box, size, space, max(below, above)):
                self.box(cell, VIAS[level], cut)
        for metal in METALS[low:high + 1]:
            width, area = self.metal_rules(metal)
            if min(box.width(), box.height()) < width - 1e-9:
                raise KitError(f"a via stack of {box.width():.3f} x {box.height():.3f} um is narrower than {metal}'s {width} um")
            grown = box
            if box.width() * box.height() < area - 1e-9:
                # grow along the track, so that the pad keeps its width across it
                if along == "x":
                    extra = (area / box.height() - box.width()) / 2
                    grown = box.enlarged(self.snap(extra + self.kit.grid), 0)
                else:
                    extra = (area / box.width() - box.height()) / 2
                    grown = box.enlarged(0, self.snap(extra + self.kit.grid))
            self.box(cell, metal, grown)
        return box

    def wire(self, cell, metal, start, end, width):
        # straight horizontal or vertical wire between two points, centre line
        if metal not in METALS and metal != "GatPoly":
            raise KitError(f"{metal} is not a routing layer")
        if abs(start[0] - end[0]) > 1e-9 and abs(start[1] - end[1]) > 1e-9:
            raise KitError("a wire runs horizontally or vertically")
        least = self.rule("Gat_a") if metal == "GatPoly" else self.metal_rules(metal)[0]
        if width < least - 1e-9:
            raise KitError(f"a {metal} wire of {width} um is narrower than the kit's {least} um")
        half = width / 2
        box = db.DBox(min(start[0], end[0]) - half, min(start[1], end[1]) - half,
                      max(start[0], end[0]) + half, max(start[1], end[1]) + half)
        return self.box(cell, metal, box)

    def label(self, cell, net, metal, box):
        box = self.snapped(box)
        cell.shapes(self.index(metal, "pin")).insert(box)
        center = box.center()
        text = db.DText(net, db.DTrans(db.DVector(self.snap(center.x), self.snap(center.y))))
        cell.shapes(self.index(metal, "text")).insert(text)
        return Terminal(metal, box)


def read_gds(path, error=ValueError):
    """A built GDS read into a new layout; a missing, empty or unreadable file raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing")
    if path.stat().st_size == 0:
        raise error(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path} cannot be read: {str(failure).splitlines()[0]}") from failure
    return layout

