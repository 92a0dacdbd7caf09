"""Space beside wide metal lines (M1.e, M1.f, Mn.e and Mn.f), in each cell and where cells abut."""

import argparse
import json
import os
import sys
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import klayout.db as db

from ithaca import lef

RULE_FILE = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")

# the top metals have rules of their own
METALS = {name: number for name, number in lef.METALS if not name.startswith("Top")}

FLIPS = ("R0", "MY")


class SpacingError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    space: float
    width: float
    run: float


@dataclass(frozen=True)
class Hit:
    rule: str
    space: float
    run: float
    box: db.Box

    @property
    def x(self):
        return (self.box.left + self.box.right) / 2000

    @property
    def y(self):
        return (self.box.bottom + self.box.top) / 2000

    def text(self):
        return f"{self.rule}: {self.space:.3f} um over {self.run:.3f} um at ({self.x:.3f}, {self.y:.3f})"


def rule_file(pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk")
    return root / RULE_FILE


def read_rules(path):
    """The rules from the kit's rule values: space, width and parallel run in um."""
    try:
        values = json.loads(Path(path).read_text())["drc_rules"]
    except FileNotFoundError:
        raise SpacingError(f"{path}: no such file") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SpacingError(f"{path}: no drc_rules table ({error})") from None

    def value(key):
        if key not in values:
            raise SpacingError(f"{path}: no value for {key}")
        try:
            number = float(values[key])
        except (TypeError, ValueError):
            raise SpacingError(f"{path}: {key} = {values[key]!r} is not a number") from None
        if number <= 0:
            raise SpacingError(f"{path}: {key} = {number} is not above zero")
        return number

    rules = []
    for layer in METALS:
        prefix = "M1" if layer == "Metal1" else "Mn"
        level = layer[-1]
        for letter in "ef":
            key = f"{prefix}_{letter}"
            rules.append(Rule(f"M{level}.{letter}", layer, value(key), value(f"{key}_w"), value(f"{key}_cr")))
    return rules


def metals(layout, cell=None):
    """Each metal layer of a cell, flattened and merged, in dbu of 1 nm."""
    if abs(layout.dbu - 0.001) > 1e-9:
        raise SpacingError(f"database unit {layout.dbu} um, expected 0.001 um")
    top = cell or layout.top_cell()
    shapes = {}
    for name, number in METALS.items():
        index = layout.find_layer(number, 0)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes[name] = region.merged()
    return shapes


def dbu(value):
    return int(round(value * 1000))


def parallel_run(pair):
    """Length of the two edges' overlap, projected on the first."""
    first, second = pair.first, pair.second
    dx, dy = first.p2.x - first.p1.x, first.p2.y - first.p1.y
    length = (dx * dx + dy * dy) ** 0.5

    def along(point):
        return ((point.x - first.p1.x) * dx + (point.y - first.p1.y) * dy) / length

    low = max(0.0, min(along(second.p1), along(second.p2)))
    high = min(length, max(along(second.p1), along(second.p2)))
    return max(0.0, high - low)


def wide_space(shapes, rules):
    """Every pair of lines closer than a rule allows beside a line wider than its width.

    The kit's deck makes the same separation test with KLayout's default shielding, which
    hides a pair when both lines are wider than the rule's width (two 1 um lines 0.2 um
    apart over 2 um of run are not found). Shielding is off here.
    """
    hits = set()
    for rule in rules:
        region = shapes[rule.layer]
        half = dbu(rule.width / 2)
        wide = region.sized(-half).sized(half)
        pairs = region.separation_check(wide, dbu(rule.space), False, db.Metrics.Euclidian, None,
                                        dbu(rule.run) + 1, None, False)
        for pair in pairs.each():
            hits.add(Hit(rule.name, pair.distance() / 1000, round(parallel_run(pair)) / 1000, pair.bbox()))
    return sorted(hits, key=lambda hit: (hit.rule, hit.y, hit.x, hit.space, hit.run))


@dataclass
class Cell:
    name: str
    shapes: dict
    width: int
    height: int


def read_cell(path):
    """The cell that a GDS is named after, as build/gds/CELL.gds is."""
    path = Path(path)
    try:
        layout, top = lef.read_cell(str(path), path.stem)
        box = lef.outline(layout, top, path)
    except (FileNotFoundError, lef.LefError) as error:
        raise SpacingError(str(error)) from None
    if box.left != 0 or box.bottom != 0:
        corner = f"({box.left / 1000}, {box.bottom / 1000})"
        raise SpacingError(f"{path}: {top.name}'s prBoundary starts at {corner}, not at the origin")
    return Cell(top.name, metals(layout, top), box.width(), box.height())


def flipped(cell, flip, row):
    """A cell's transformation in a row: flip about its own middle, and row -1, 0 or 1.
    Rows 1 and -1 are mirrored about the rail that they share with row 0."""
    mirror_y = flip == "MY"
    if row == 0:
        return db.Trans(db.Trans.M90, cell.width, 0) if mirror_y else db.Trans()
    shift = 2 * cell.height if row == 1 else 0
    return db.Trans(db.Trans.R180, cell.width, shift) if mirror_y else db.Trans(db.Trans.M0, 0, shift)


def junctions(cells):
    """Every ordered pair of cells side by side and across both rails, in every flip: (name, [(cell, trans)])."""
    groups = []
    for (first, second), (first_flip, second_flip) in product(product(cells, repeat=2), product(FLIPS, repeat=2)):
        label = f"{first.name} {first_flip} | {second.name} {second_flip}"
        beside = db.Trans(first.width, 0) * flipped(second, second_flip, 0)
        groups.append((label, [(first, flipped(first, first_flip, 0)), (second, beside)]))
        for row, where in ((1, "above"), (-1, "below")):
            label = f"{first.name} {first_flip} with {second.name} {second_flip} {where}"
            members = [(first, flipped(first, first_flip, 0)), (second, flipped(second, second_flip, row))]
            groups.append((label, members))
    return groups


def junction_hits(cells, rules):
    """Hits in each junction group that no cell has alone, with places in the group's own um."""
    alone = {cell.name: set(wide_space(cell.shapes, rules)) for cell in cells}
    found = []
    for label, members in junctions(cells):
        shapes = {layer: db.Region() for layer in METALS}
        for cell, trans in members:
            for layer in METALS:
                shapes[layer].insert(cell.shapes[layer].transformed(trans))
        own = {(hit.rule, trans * hit.box) for cell, trans in members for hit in alone[cell.name]}
        merged = {layer: region.merged() for layer, region in shapes.items()}
        for hit in wide_space(merged, rules):
            if (hit.rule, hit.box) not in own:
                found.append((label, hit))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ithaca.spacing",
                                     description="Space beside wide metal lines in each cell and where the cells abut.")
    parser.add_argument("gds", nargs="+", help="a cell's GDS, with its prBoundary")
    parser.add_argument("--rules", help="the kit's rule values (default under PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        rules = read_rules(args.rules or rule_file())
        cells = [read_cell(path) for path in args.gds]
        names = [cell.name for cell in cells]
        if len(set(names)) != len(names):
            raise SpacingError(f"a cell is given twice: {', '.join(names)}")
        failed = 0
        for cell in cells:
            hits = wide_space(cell.shapes, rules)
            failed += len(hits)
            for hit in hits:
                print(f"{cell.name}: {hit.text()}")
        found = junction_hits(cells, rules)
        failed += len(found)
        for label, hit in found:
            print(f"{label}: {hit.text()}")
    except SpacingError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    rule_names = ", ".join(rule.name for rule in rules)
    count = len(junctions(cells))
    if failed:
        print(f"spacing: FAIL, {failed} places under {rule_names} in {len(cells)} cells and {count} junctions")
        return 1
    print(f"spacing: PASS, no place under {rule_names} in {len(cells)} cells and {count} junctions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
