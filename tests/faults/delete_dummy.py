# deliberate test bug: deletes the dummy at the left end of a row from a built GDS, in place, so that the
# geometry check must fail on it; signoff runs it on its copy of the build
import sys

import klayout.db as db


def delete_dummy(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    instances = sorted(top.each_inst(), key=lambda instance: instance.dbbox().left)
    if not instances:
        raise SystemExit(f"{path} places no device in its top cell")
    first = instances[0]
    name = layout.cell(first.cell_index).name
    left = first.dbbox().left
    first.delete()
    layout.write(path)
    return name, left


if __name__ == "__main__":
    for path in sys.argv[1:]:
        name, left = delete_dummy(path)
        print(f"deleted the {name} at x = {left:.3f} um from {path}")
