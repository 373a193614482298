import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layers shown, bottom first, with their fill colours
SHOWN = [("Activ", 1, 0, 0x00c000), ("GatPoly", 5, 0, 0xc00000), ("Metal1", 8, 0, 0x3050ff), ("Metal2", 10, 0, 0xd0a000),
         ("Metal3", 30, 0, 0xb000b0), ("Metal4", 50, 0, 0x00a0a0), ("NWell", 31, 0, 0x808080)]
WIDTH = 640


def render(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    height = max(120, round(WIDTH * box.height() / box.width()))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, layer, datatype, colour in SHOWN:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5 if name != "NWell" else 12
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(str(png), WIDTH, height)
    return box


if __name__ == "__main__":
    folder = Path(os.environ.get("ORTHO_GDS", "build/gds"))
    out = Path(os.environ.get("ORTHO_PICTURES", "doc/layout"))
    out.mkdir(parents=True, exist_ok=True)
    cells = os.environ.get("ORTHO_CELLS", "").split() or sys.argv[1:]
    if not cells:
        sys.exit("name the cells to render in ORTHO_CELLS")
    for cell in cells:
        box = render(folder / f"{cell}.gds", out / f"{cell}.png")
        print(f"{cell}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.1f} um2 -> {out / cell}.png")
