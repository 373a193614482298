import os
from pathlib import Path

from .assembly import Assembly
from .build import draw_entry, read_table
from .geometry import Drawing
from .kit import load_kit

# space between the rings of neighbouring children, which holds the n-well's space to a p+ ring
CHILD_GAP = 1.0
ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "layout" / "track_hold"


class BlockError(ValueError):
    pass


class Children:
    """The child cells of a block, drawn once each from their table entries."""

    def __init__(self, drawing, table):
        self.drawing = drawing
        self.entries = {entry["name"]: entry for entry in read_table(table)}
        self.drawn = {}

    def __getitem__(self, name):
        if name not in self.drawn:
            entry = self.entries.get(name)
            if entry is None:
                raise BlockError(f"no child {name} in the table")
            if entry.get("primitive") == "block":
                raise BlockError(f"{name} is a block, not a child primitive")
            self.drawn[name] = draw_entry(self.drawing, entry)
        return self.drawn[name]


def table_of(name):
    return TABLES / f"{name}.toml"


def block_entry(name, table):
    entries = {entry["name"]: entry for entry in read_table(table)}
    entry = entries.get(name)
    if entry is None or entry.get("primitive") != "block":
        raise BlockError(f"the table has no block {name}")
    return entry


def stack(assembly, placements, x=0.0, y=0.0, gap=CHILD_GAP):
    """Place children one above the other from (x, y), each as (placed, nets) or (placed, nets, mirror);
    returns the box of each."""
    boxes = []
    for placement in placements:
        placed, nets, *mirror = placement
        box = assembly.place(placed, x, y, nets, mirror=bool(mirror and mirror[0]))
        boxes.append(box)
        y = box.top + gap
    return boxes


def centred_row(assembly, under, placements, gap=CHILD_GAP):
    """Place children side by side in a row above the box under, centred on it, each as (placed, nets); returns
    the box of each."""
    width = sum(placed.cell.dbbox().width() for placed, _ in placements) + gap * (len(placements) - 1)
    x = assembly.drawing.snap(under.center().x - width / 2)
    y = under.top + gap
    boxes = []
    for placed, nets in placements:
        box = assembly.place(placed, x, y, nets)
        boxes.append(box)
        x = box.right + gap
    return boxes


def new_block(name, table=None, drawing=None):
    """A drawing, the block's children and an assembly with the block's ports, from layout/track_hold/NAME.toml
    unless another table is given; a block drawn inside another passes the drawing of that one."""
    table = table or table_of(name)
    drawing = drawing or Drawing(load_kit())
    entry = block_entry(name, table)
    return drawing, Children(drawing, table), Assembly(drawing, name, entry["ports"])


def write_block(assembly, out=None):
    cell = assembly.finish()
    folder = Path(out or os.environ.get("ORTHO_GDS", ROOT / "build" / "gds"))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.gds"
    cell.write(str(path))
    return path
