import json
import shutil
import subprocess

import klayout.db as db
import pytest

from ithaca import spacing
from ithaca.spacing import Cell, SpacingError, junction_hits, main, read_cell, read_rules, rule_file, wide_space
from test_benches import ROOT, built_layout

HEIGHT = 30.24

# Space, width and parallel run in um, as the SG13G2 Open Source Layout Rules give them
# (Rev. 0.4, sections 5.16 and 5.17)
LIMITS = {
    "M1.e": ("Metal1", 0.22, 0.3, 1.0),
    "M1.f": ("Metal1", 0.6, 10.0, 10.0),
    "M2.e": ("Metal2", 0.24, 0.39, 1.0),
    "M3.f": ("Metal3", 0.6, 10.0, 10.0),
    "M5.e": ("Metal5", 0.24, 0.39, 1.0),
}
GRID = 0.005


@pytest.fixture(scope="module")
def rules():
    return read_rules(rule_file())


def shapes_of(boxes):
    """Merged metal regions from (layer, left, bottom, right, top) in um."""
    shapes = {layer: db.Region() for layer in spacing.METALS}
    for layer, *box in boxes:
        shapes[layer].insert(db.Box(*[spacing.dbu(value) for value in box]))
    return {layer: region.merged() for layer, region in shapes.items()}


def two_lines(layer, first, second, space, run):
    """Two upright lines of equal length side by side, first on the left."""
    return shapes_of([(layer, 0, 0, first, run), (layer, first + space, 0, first + space + second, run)])


def names(hits):
    return sorted(hit.rule for hit in hits)


# Rule values

def test_kit_values(rules):
    found = {rule.name: (rule.layer, rule.space, rule.width, rule.run) for rule in rules}
    assert len(rules) == 10
    for name, values in LIMITS.items():
        assert found[name] == values


def kit_table():
    return json.loads(rule_file().read_text())


def test_missing_rule_file_fails(tmp_path):
    with pytest.raises(SpacingError, match="no such file"):
        read_rules(tmp_path / "nokit.json")


def test_garbled_rule_file_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {"M1_e": 0.22,')
    with pytest.raises(SpacingError, match="no drc_rules table"):
        read_rules(path)


def test_missing_rule_value_fails(tmp_path):
    table = kit_table()
    del table["drc_rules"]["Mn_e_cr"]
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(table))
    with pytest.raises(SpacingError, match="no value for Mn_e_cr"):
        read_rules(path)


@pytest.mark.parametrize("value", ["wide", None, 0, -0.22])
def test_bad_rule_value_fails(tmp_path, value):
    table = kit_table()
    table["drc_rules"]["M1_e"] = value
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(table))
    with pytest.raises(SpacingError, match="M1_e"):
        read_rules(path)


# Each rule just inside and just past its space, width and run

def limit_cases():
    for name, (layer, space, width, run) in LIMITS.items():
        wide = width + 1.0
        long = run + 1.0
        yield name, layer, wide, wide, space - GRID, long, [name]
        yield name, layer, wide, wide, space, long, []
        yield name, layer, width, width, space - GRID, long, []
        yield name, layer, width + GRID, width, space - GRID, long, [name]
        yield name, layer, width, width + GRID, space - GRID, long, [name]
        yield name, layer, wide, wide, space - GRID, run, []
        yield name, layer, wide, wide, space - GRID, run + GRID, [name]


@pytest.mark.parametrize("name, layer, first, second, space, run, expected", list(limit_cases()))
def test_rule_limits(rules, name, layer, first, second, space, run, expected):
    hits = wide_space(two_lines(layer, first, second, space, run), rules)
    assert names(hits) == expected


def test_thin_line_beside_a_wide_one_is_found_either_side(rules):
    for first, second in ((0.2, 1.0), (1.0, 0.2)):
        hits = wide_space(two_lines("Metal1", first, second, 0.2, 2.0), rules)
        assert names(hits) == ["M1.e"]


def test_each_place_is_named_once(rules):
    # Both lines are wide, so the test finds the pair from either side
    hits = wide_space(two_lines("Metal2", 1.0, 1.0, 0.2, 2.0), rules)
    assert len(hits) == 1


def test_other_layers_stay_apart(rules):
    shapes = shapes_of([("Metal1", 0, 0, 1.0, 2.0), ("Metal2", 1.2, 0, 2.2, 2.0)])
    assert wide_space(shapes, rules) == []


def test_figures_against_the_hand_calculation(rules):
    # A 0.44 um drop 1.19 um tall beside a wide block, as the c3 drop of bias_tail stood:
    # space 49.24 - 49.04, run 9.54 - 8.35, centred between the two edges
    shapes = shapes_of([("Metal1", 48.6, 8.35, 49.04, 9.54), ("Metal1", 49.24, 7.0, 51.0, 10.0)])
    hits = wide_space(shapes, rules)
    assert [hit.text() for hit in hits] == ["M1.e: 0.200 um over 1.190 um at (49.140, 8.945)"]


# Junctions

def cell(name, boxes, width=10.0):
    return Cell(name, shapes_of(boxes), spacing.dbu(width), spacing.dbu(HEIGHT))


def test_lines_that_meet_across_a_side_are_found(rules):
    # The lines are 0.1 um from the sides that they face in R0
    left = cell("left", [("Metal1", 9.0, 5.0, 9.9, 8.0)])
    right = cell("right", [("Metal1", 0.1, 5.0, 1.0, 8.0)])
    found = junction_hits([left, right], rules)
    assert sorted(label for label, _ in found) == [
        "left R0 | left MY", "left R0 | right R0", "right MY | left MY", "right MY | right R0"]
    assert {hit.text() for _, hit in found} == {"M1.e: 0.200 um over 3.000 um at (10.000, 6.500)"}


def test_lines_that_meet_across_a_rail_are_found(rules):
    top = cell("top", [("Metal2", 2.0, HEIGHT - 1.1, 5.0, HEIGHT - 0.1)])
    found = junction_hits([top], rules)
    assert sorted(label for label, _ in found) == ["top MY with top MY above", "top R0 with top R0 above"]
    assert {hit.rule for _, hit in found} == {"M2.e"}


def test_a_cell_alone_is_not_a_junction(rules):
    # The place inside the cell stands off the middle, so each flip moves it, and its
    # centre falls between two database units
    inside = cell("inside", [("Metal1", 2.0, 5.0, 3.0, 8.0), ("Metal1", 3.205, 5.0, 4.205, 8.0)])
    assert len(wide_space(inside.shapes, rules)) == 1
    assert junction_hits([inside], rules) == []


def junction_count(count):
    return 3 * count * count * len(spacing.FLIPS) ** 2


# GDS input

def write_gds(path, boundary=(0, 0, 10.0, HEIGHT), name="sample"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(8, 0)).insert(db.DBox(1.0, 1.0, 2.0, 3.0))
    if boundary:
        top.shapes(layout.layer(189, 4)).insert(db.DBox(*boundary))
    layout.write(str(path))
    return path


def test_cell_reads_its_boundary(tmp_path):
    read = read_cell(write_gds(tmp_path / "sample.gds"))
    assert (read.name, read.width, read.height) == ("sample", 10000, 30240)
    assert read.shapes["Metal1"].area() == 2000000


@pytest.mark.parametrize("kind, message", [
    ("missing", "no such GDS file"),
    ("garbled", "sample.gds: cannot read the layout"),
    ("no boundary", "has no prBoundary"),
    ("moved boundary", "not at the origin"),
    ("named otherwise", "has no cell sample"),
])
def test_bad_gds_fails(tmp_path, kind, message):
    path = tmp_path / "sample.gds"
    if kind == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    elif kind == "no boundary":
        write_gds(path, boundary=None)
    elif kind == "moved boundary":
        write_gds(path, boundary=(0.5, 0, 10.5, HEIGHT))
    elif kind == "named otherwise":
        write_gds(path, name="other")
    with pytest.raises(SpacingError, match=message):
        read_cell(path)


# Command

def test_clean_cells_pass(tmp_path, capsys):
    status = main([str(write_gds(tmp_path / "sample.gds"))])
    out = capsys.readouterr().out
    assert status == 0
    assert out.strip().splitlines()[-1].startswith("spacing: PASS, no place under M1.e")
    assert f"in 1 cells and {junction_count(1)} junctions" in out


def test_missing_rules_fail_without_a_verdict(tmp_path, capsys):
    status = main(["--rules", str(tmp_path / "nokit.json"), str(write_gds(tmp_path / "sample.gds"))])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.err.startswith("Error: ")
    assert "spacing:" not in captured.out


def test_cell_given_twice_fails(tmp_path, capsys):
    path = str(write_gds(tmp_path / "sample.gds"))
    assert main([path, path]) == 1
    assert "given twice" in capsys.readouterr().err


def patched_cell(tmp_path, cell, patch):
    """Build a cell from a copy of its macro with a deliberate test bug applied."""
    cells = tmp_path / "cells"
    (cells / cell).mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "template.rb", cells / "template.rb")
    shutil.copy(ROOT / "cells" / cell / f"{cell}.rb", cells / cell / f"{cell}.rb")
    done = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(ROOT / "tests" / "cases" / patch)],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr
    built_layout(tmp_path, cell, cells)
    return tmp_path / f"{cell}.gds"


@pytest.mark.parametrize("cell, patch, expected", [
    ("bias_tail", "c3_drop_wide.patch", ["bias_tail: M1.e: 0.200 um over 1.190 um at (49.140, 8.945)"]),
    ("ecl_xor2", "rtc_bar_high.patch", ["ecl_xor2: M2.e: 0.215 um over 1.110 um at (30.950, 21.238)",
                                        "ecl_xor2: M2.e: 0.215 um over 1.250 um at (57.370, 21.238)"]),
])
def test_deliberate_bugs_in_the_cells_are_found(tmp_path, capsys, cell, patch, expected):
    status = main([str(patched_cell(tmp_path, cell, patch))])
    lines = capsys.readouterr().out.strip().splitlines()
    assert status == 1
    assert lines[:-1] == expected
    assert lines[-1].startswith(f"spacing: FAIL, {len(expected)} places under")
