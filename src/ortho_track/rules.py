import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .geometry import read_gds
from .kit import KitError, load_kit

# the rule values of the kit's KLayout DRC deck, which is the sign-off
DECK_RULES = "tech/drc/rule_decks/sg13g2_tech_default.json"
# wide-metal neighbours are looked for this far beyond each rule's space
REACH = 1.0
# the tie's halo is a polygon of this many sides inside the circle, so a measured distance is never short
SIDES = 256
COARSE = 64


class RuleError(ValueError):
    pass


@dataclass
class WideRule:
    name: str
    metal: str
    space: float
    width: float
    run: float


@dataclass
class Result:
    cell: str
    rule: str
    passed: bool
    figure: float | None
    text: str


def read_values(kit):
    """The deck's rule values that the measurements use, by the deck's own keys."""
    path = kit.klayout_path / DECK_RULES
    if not path.is_file():
        raise RuleError(f"the deck's rule table {path} is missing")
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise RuleError(f"the deck's rule table {path} cannot be read: {error}") from error
    return values


def value(values, key):
    if key not in values:
        raise RuleError(f"the deck's rule table has no {key}")
    try:
        number = float(values[key])
    except (TypeError, ValueError) as error:
        raise RuleError(f"the deck's rule {key} is not a number: {values[key]!r}") from error
    if not math.isfinite(number) or number <= 0:
        raise RuleError(f"the deck's rule {key} is not a positive value: {values[key]!r}")
    return number


def wide_rules(values):
    rules = []
    for suffix in ("e", "f"):
        rules.append(WideRule(f"M1.{suffix}", "Metal1", value(values, f"M1_{suffix}"), value(values, f"M1_{suffix}_w"),
                              value(values, f"M1_{suffix}_cr")))
    for suffix in ("e", "f"):
        for level in range(2, 6):
            rules.append(WideRule(f"M{level}.{suffix}", f"Metal{level}", value(values, f"Mn_{suffix}"),
                                  value(values, f"Mn_{suffix}_w"), value(values, f"Mn_{suffix}_cr")))
    rules.append(WideRule("TM2.bR", "TopMetal2", value(values, "TM2_bR"), value(values, "TM2_bR_w"),
                          value(values, "TM2_bR_cr")))
    return rules


class Rules:
    """The LU.b and wide-metal spacing measurements with the values and layers of one kit."""

    def __init__(self, kit):
        self.kit = kit
        values = read_values(kit)
        self.latchup = value(values, "LU_b")
        self.wide = wide_rules(values)
        self.layers = {}
        for name, purpose in (("Activ", "drawing"), ("pSD", "drawing"), ("nSD", "block"), ("NWell", "drawing"),
                              ("PWell", "block")):
            self.layers[name if purpose == "drawing" else f"{name}.{purpose}"] = kit.layer(name, purpose)
        for rule in self.wide:
            self.layers[rule.metal] = kit.layer(rule.metal)

    def region(self, layout, cell, name):
        index = layout.find_layer(*self.layers[name])
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region.merge()
        return region

    def measure(self, layout, cell):
        return [self.measure_latchup(layout, cell)] + [self.measure_wide(layout, cell, rule) for rule in self.wide]

    def measure_latchup(self, layout, cell):
        """LU.b: the largest distance from any point of an N+ area outside a well to the nearest substrate tie."""
        name = cell.name
        dbu = layout.dbu
        activ = self.region(layout, cell, "Activ")
        implant = self.region(layout, cell, "pSD")
        wells = self.region(layout, cell, "NWell") + self.region(layout, cell, "PWell.block")
        nplus = (activ - implant - self.region(layout, cell, "nSD.block")) - wells
        ties = (activ & implant) - wells
        limit = self.latchup
        if nplus.is_empty():
            return Result(name, "LU.b", True, None, "no N+ area outside a well")
        if ties.is_empty():
            return Result(name, "LU.b", False, None, "N+ area outside a well and no substrate tie")
        distance = largest_distance(nplus, ties) * dbu
        passed = distance <= limit + 1e-9
        return Result(name, "LU.b", passed, distance,
                      f"largest N+ to tie distance {distance:.3f} um, limit {limit:g} um")

    def measure_wide(self, layout, cell, rule):
        """Smallest space beside metal wider than rule.width over a parallel run above rule.run, less rule.space."""
        name = cell.name
        dbu = layout.dbu
        metal = self.region(layout, cell, rule.metal)
        half = round(rule.width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        what = f"{rule.metal} wider than {rule.width:g} um over runs above {rule.run:g} um"
        if wide.is_empty():
            return Result(name, rule.name, True, None, f"no {rule.metal} wider than {rule.width:g} um")
        reach = round((rule.space + REACH) / dbu)
        # without shielding, because a wide line shields itself from a wide neighbour and the pair would be lost
        pairs = metal.separation_check(wide, reach, False, db.Metrics.Euclidian, None, round(rule.run / dbu) + 1, None,
                                       False)
        if pairs.is_empty():
            return Result(name, rule.name, True, None, f"no space under {rule.space + REACH:g} um beside {what}")
        space = min(pair.distance() for pair in pairs.each()) * dbu
        margin = space - rule.space
        passed = margin >= -1e-9
        return Result(name, rule.name, passed, margin,
                      f"least space {space:.3f} um beside {what}, needs {rule.space:g} um, margin {margin:+.3f} um")


def _halo(radius, sides):
    # a polygon inside the circle of the radius, in dbu
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)), round(radius * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def _covered(area, ties, radius, sides):
    if radius == 0:
        return (area - ties).is_empty()
    grown = ties.minkowski_sum(_halo(radius, sides)) + ties
    return (area - grown).is_empty()


def _smallest(area, ties, low, high, sides):
    # smallest radius in (low, high] that covers, where high covers
    while high - low > 1:
        middle = (low + high) // 2
        if _covered(area, ties, middle, sides):
            high = middle
        else:
            low = middle
    return high


def largest_distance(area, ties):
    """The smallest whole radius in dbu within which a halo around the ties covers the area. The halo lies inside
    the circle, so the figure is never below the true distance, and exceeds it by at most 1 / cos(pi / SIDES).
    A coarse halo brackets the radius first, because the cost grows with the square of the sides."""
    box = area.bbox() + ties.bbox()
    high = int(math.ceil(math.hypot(box.width(), box.height()))) + 2
    if not _covered(area, ties, high, COARSE):
        raise RuleError("the halo of the whole layout does not cover the N+ area")
    if _covered(area, ties, 0, COARSE):
        return 0
    coarse = _smallest(area, ties, 0, high, COARSE)
    low = max(0, int(math.floor((coarse - 1) * math.cos(math.pi / COARSE))) - 1)
    return _smallest(area, ties, low, coarse, SIDES)


def read_layout(path):
    layout = read_gds(path, RuleError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} holds {len(tops)} top cells, not one")
    return layout, tops[0]


def measure_file(rules, path):
    layout, top = read_layout(path)
    return rules.measure(layout, top)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measures the kit's LU.b and wide-metal spacing rules on GDS files.")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        rules = Rules(load_kit())
    except (KitError, RuleError) as error:
        print(f"FAIL  {error}")
        return 1
    failed = 0
    worst = {}
    for path in args.gds:
        try:
            results = measure_file(rules, path)
        except (RuleError, KitError) as error:
            print(f"FAIL  {Path(path).name}: {error}")
            failed += 1
            continue
        for result in results:
            verdict = "PASS" if result.passed else "FAIL"
            print(f"{verdict}  {result.cell:28s} {result.rule:7s} {result.text}")
            failed += not result.passed
            if result.figure is None:
                continue
            best = worst.get(result.rule)
            larger = result.rule == "LU.b"
            if best is None or (result.figure > best[0] if larger else result.figure < best[0]):
                worst[result.rule] = (result.figure, result.cell)
    for rule, (figure, cell) in worst.items():
        label = "largest distance" if rule == "LU.b" else "least margin"
        print(f"worst {rule:7s} {label} {figure:+.3f} um in {cell}" if rule != "LU.b" else
              f"worst {rule:7s} {label} {figure:.3f} um in {cell}")
    print(f"rules: {len(args.gds)} layouts, {failed} failures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
