import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from .geometry import read_gds
from .kit import KITS, METALS, load_kit, pdk_root

PASS = "Comparison mode: PASS (netlists match)"
FAIL = "Comparison mode: FAIL"
DECK = "tech/lvs/run_lvs.py"
TIMEOUT = 600


class KitLvsError(RuntimeError):
    pass


def outcome(text):
    """True when the deck reports matching netlists, False on a reported mismatch; anything else is an error,
    because the deck exits 0 either way."""
    passed = PASS in text
    failed = FAIL in text
    if passed == failed:
        raise KitLvsError("the deck's output holds no comparison outcome" if not passed else
                          "the deck's output reports both a pass and a failure")
    return passed


def restore_labels(gds, cells, out, kit="ihp-sg13g2"):
    """A copy of gds at out in which every cell below the top that has a file cells/NAME.gds, where it was
    signed off alone, gets back the port labels of that file, which the assembly strips so that only the top
    names nets for Magic. Without them the kit's comparer takes symmetric pins, such as a differential pair's
    gates, for swappable and pairs the wrong nets. A cell whose shapes differ from its file's fails."""
    kit = load_kit(kit)
    labels = {kit.layer(metal, purpose) for metal in METALS for purpose in ("pin", "text")}
    layout = read_gds(gds, KitLvsError)
    top = layout.top_cell()
    restored = []
    for cell in layout.each_cell():
        path = Path(cells) / f"{cell.name}.gds"
        if cell.cell_index() == top.cell_index() or not path.is_file():
            continue
        alone = read_gds(path, KitLvsError)
        source = alone.cell(cell.name)
        if source is None:
            raise KitLvsError(f"{path} holds no cell {cell.name}")
        for info in {alone.get_info(index) for index in alone.layer_indexes()} | \
                {layout.get_info(index) for index in layout.layer_indexes()}:
            if (info.layer, info.datatype) in labels:
                continue
            ours = db.Region(cell.begin_shapes_rec(layout.layer(info)))
            theirs = db.Region(source.begin_shapes_rec(alone.layer(info)))
            if not (ours ^ theirs).is_empty():
                raise KitLvsError(f"cell {cell.name} differs from {path} on layer {info.layer}/{info.datatype}")
        for index in alone.layer_indexes():
            info = alone.get_info(index)
            if (info.layer, info.datatype) in labels:
                cell.shapes(layout.layer(info)).insert(source.shapes(index))
        restored.append(cell.name)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return restored


def run_cell(cell, gds, netlist, out, kit="ihp-sg13g2", timeout=TIMEOUT):
    """Runs the deck in deep mode on one cell and returns (passed, message)."""
    for path in (gds, netlist):
        if not Path(path).is_file():
            return False, f"{path} is missing"
    deck = pdk_root() / kit / KITS[kit]["klayout"] / DECK
    if not deck.is_file():
        return False, f"the kit's LVS deck {deck} is missing"
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(deck), f"--layout={gds}", f"--netlist={netlist}", f"--run_dir={out}",
               f"--topcell={cell}", "--run_mode=deep"]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=timeout, env=dict(os.environ))
    except subprocess.TimeoutExpired:
        return False, f"the deck took more than {timeout} s"
    log = run.stdout + run.stderr
    (out / "run.log").write_text(log)
    if run.returncode != 0:
        return False, f"the deck exited with {run.returncode}, see {out / 'run.log'}"
    try:
        passed = outcome(log)
    except KitLvsError as error:
        return False, f"{error}, see {out / 'run.log'}"
    return passed, "netlists match" if passed else f"netlists do not match, see {out}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the kit's KLayout LVS deck on built cells.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--netlists", default="build/lvs")
    parser.add_argument("--out", default="build/kit-lvs")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--labels-from", help="restore the labels of the cells below each top from this folder")
    args = parser.parse_args(argv)

    def one(cell):
        gds = Path(args.gds) / f"{cell}.gds"
        if args.labels_from:
            labelled = Path(args.out) / cell / "labelled" / f"{cell}.gds"
            try:
                restore_labels(gds, args.labels_from, labelled)
            except KitLvsError as error:
                return cell, False, str(error)
            gds = labelled
        return cell, *run_cell(cell, gds, Path(args.netlists) / f"{cell}.spice", Path(args.out) / cell)

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(one, args.cells))
    failed = 0
    for cell, passed, message in results:
        print(f"{'PASS' if passed else 'FAIL'}  {cell}: {message}")
        failed += not passed
    print(f"kit LVS: {len(results) - failed} of {len(results)} cells match")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
