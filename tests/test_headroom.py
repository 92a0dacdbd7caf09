import math
import re
import shutil
from pathlib import Path

import pytest

from ithaca.headroom import LEVELS, STATES, collect, corner_supplies, headroom, write_headroom
from ithaca.project import Failure, read_limits

CELL = "ecl_latch_noef"
SUPPLIES = {"typ": 4.0, "slow": 3.8}
CASES = Path(__file__).parent / "cases"


def figures(change=None):
    values = {}
    for state in STATES[CELL]:
        for _, pairs in LEVELS[CELL]:
            for pair in pairs:
                for index, device in enumerate(pair):
                    on = index == 0
                    values[f"{state}_{device}_vce_v"] = 0.9
                    values[f"{state}_{device}_vcb_v"] = 0.1
                    values[f"{state}_{device}_ic_ma"] = 2.0 if on else 1e-6
                    values[f"{state}_{device}_ib_ua"] = 4.0 if on else 1e-6
    values.update(change or {})
    return values


def write_run(folder, point, values, extra=""):
    run = folder / "spec" / f"{CELL}_dc" / point
    run.mkdir(parents=True)
    text = "".join(f"{name} = {value}\n" for name, value in values.items())
    (run / "run.log").write_text("Circuit: bench\n" + text + extra)
    return run


def worst_of(points, level, side):
    return {key: next(row for row in rows if row[:2] == (level, side)) for key, rows in points}


def limits_file(root, text=None):
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    limits = root / "signoff" / "ecl.limits.toml"
    if text is None:
        shutil.copy(CASES / "corners.limits.toml", limits)
    else:
        limits.write_text(text)


def sheet_file(root, text="# head\n<!-- headroom table: generated, do not edit -->\nstale figures\n"
                          "<!-- end of headroom table -->\ntail\n"):
    sheet = root / "doc" / "cells" / f"{CELL}.md"
    sheet.parent.mkdir(parents=True)
    sheet.write_text(text)
    return sheet


# Worst figures

def test_greatest_vce_and_least_vcb_in_either_order(tmp_path):
    write_run(tmp_path, "typ_temp_27_vdd_4.0", figures({"track1_qc2_vce_v": 1.3, "hold1d0_qc2_vce_v": 1.1,
                                                        "track0_qc2_vcb_v": -0.2, "hold0d1_qc2_vcb_v": 0.05}))
    write_run(tmp_path, "slow_temp_125_vdd_3.8", figures({"track1_qc2_vce_v": 1.1, "hold1d0_qc2_vce_v": 1.3,
                                                          "track0_qc2_vcb_v": 0.05, "hold0d1_qc2_vcb_v": -0.2}))
    for row in worst_of(collect(CELL, tmp_path, SUPPLIES), "clock pair", "off").values():
        assert row[2:] == (1.3, -0.2)


@pytest.mark.parametrize("side, first, second", [("on", "qd1", "qh1"), ("off", "qd2", "qh2")])
@pytest.mark.parametrize("swapped", [False, True])
def test_worst_moves_between_devices_of_a_level(tmp_path, side, first, second, swapped):
    cold = {f"hold0d1_{first}_vce_v": 1.4, f"track1_{second}_vce_v": 1.2,
            f"hold0d0_{first}_vcb_v": -0.3, f"track0_{second}_vcb_v": -0.1}
    hot = {f"hold0d1_{first}_vce_v": 1.25, f"track1_{second}_vce_v": 1.45,
           f"hold0d0_{first}_vcb_v": -0.15, f"track0_{second}_vcb_v": -0.35}
    if swapped:
        cold, hot = hot, cold
    write_run(tmp_path, "typ_temp_-40_vdd_4.2", figures(cold))
    write_run(tmp_path, "typ_temp_125_vdd_4.2", figures(hot))
    rows = worst_of(collect(CELL, tmp_path, SUPPLIES), "data and hold pairs", side)
    expected = {False: ((1.4, -0.3), (1.45, -0.35)), True: ((1.45, -0.35), (1.4, -0.3))}[swapped]
    assert rows["typ", -40.0, 4.2][2:] == expected[0]
    assert rows["typ", 125.0, 4.2][2:] == expected[1]


@pytest.mark.parametrize("current, side", [(0.01, "on"), (-0.01, "on"), (-2.0, "on"),
                                           (0.0099, "off"), (-0.0099, "off"), (0.0, "off")])
def test_on_threshold_at_ten_microamps_either_way(tmp_path, current, side):
    write_run(tmp_path, "typ_temp_27_vdd_4.0", figures({f"{state}_qt_ic_ma": current for state in STATES[CELL]}))
    rows = dict(collect(CELL, tmp_path, SUPPLIES))["typ", 27.0, 4.0]
    assert [row for row in rows if row[0] == "tail"] == [("tail", side, 0.9, 0.1)]


# Points and run folders

def test_swing_run_is_read_at_the_corner_supply(tmp_path):
    write_run(tmp_path, "typ_temp_125", figures({"track1_qt_vce_v": 1.2}))
    write_run(tmp_path, "typ_temp_125_vdd_4.2", figures())
    write_run(tmp_path, "slow_temp_-40", figures())
    points = dict(collect(CELL, tmp_path, SUPPLIES))
    assert sorted(points) == [("slow", -40.0, 3.8), ("typ", 125.0, 4.0), ("typ", 125.0, 4.2)]
    assert ("tail", "on", 1.2, 0.1) in points["typ", 125.0, 4.0]

    table = headroom(CELL, tmp_path, "a test run", SUPPLIES)
    assert "| Level | Device | 125 C, 4 V | 125 C, 4.2 V |" in table
    assert "| tail | on | 1.20 / 0.10 | 0.90 / 0.10 |" in table
    assert "| Level | Device | -40 C, 3.8 V |" in table


@pytest.mark.parametrize("swapped", [False, True])
def test_two_runs_of_one_point_merge_to_the_worst(tmp_path, swapped):
    first = {"track1_qc2_vce_v": 1.3, "hold1d1_qc2_vcb_v": 0.05}
    second = {"track1_qc2_vce_v": 1.1, "hold1d1_qc2_vcb_v": -0.2}
    if swapped:
        first, second = second, first
    write_run(tmp_path, "slow_temp_27", figures(first))
    write_run(tmp_path, "slow_temp_27_vdd_3.8", figures(second))
    points = collect(CELL, tmp_path, SUPPLIES)
    assert [point for point, _ in points] == [("slow", 27.0, 3.8)]
    assert worst_of(points, "clock pair", "off")["slow", 27.0, 3.8][2:] == (1.3, -0.2)

    table = headroom(CELL, tmp_path, "a test run", SUPPLIES)
    assert "| Level | Device | 27 C, 3.8 V |\n" in table
    assert "| clock pair | off | 1.30 / -0.20 |" in table


def test_two_runs_of_one_point_with_other_sides_fail(tmp_path):
    write_run(tmp_path, "slow_temp_27", figures({"track1_qt_ic_ma": 1e-6}))
    write_run(tmp_path, "slow_temp_27_vdd_3.8", figures())
    with pytest.raises(Failure, match=r"tail are on at some points and off at others "
                                      r"\(off devices at slow_temp_27 but not at slow_temp_27_vdd_3.8\)"):
        collect(CELL, tmp_path, SUPPLIES)


@pytest.mark.parametrize("point", ["fast_temp_27", "fast_temp_27_vdd_4.0"])
def test_unknown_corner_fails(tmp_path, point):
    write_run(tmp_path, "typ_temp_27_vdd_4.0", figures())
    write_run(tmp_path, point, figures())
    with pytest.raises(Failure, match=f"{point}: corner fast is not in signoff/ecl.limits.toml"):
        collect(CELL, tmp_path, SUPPLIES)


@pytest.mark.parametrize("name", ["typ_hot", "typ_temp_hot", "typ_temp_27_vdd_", "typ_temp_27_vdd_4.0_old",
                                  "temp_27_vdd_4.0"])
def test_unparsed_run_folder_fails(tmp_path, name):
    write_run(tmp_path, "typ_temp_27_vdd_4.0", figures())
    write_run(tmp_path, name, figures())
    with pytest.raises(Failure, match=f"{name}: not a run folder named CORNER_temp_T or CORNER_temp_T_vdd_V"):
        collect(CELL, tmp_path, SUPPLIES)


def test_stray_file_among_the_runs_fails(tmp_path):
    write_run(tmp_path, "typ_temp_27_vdd_4.0", figures())
    (tmp_path / "spec" / f"{CELL}_dc" / "typ_temp_125_vdd_4.0").write_text("")
    with pytest.raises(Failure, match="typ_temp_125_vdd_4.0: not a run folder"):
        collect(CELL, tmp_path, SUPPLIES)


def test_run_folder_without_log_fails(tmp_path):
    write_run(tmp_path, "typ_temp_27_vdd_4.0", figures())
    (write_run(tmp_path, "typ_temp_125_vdd_4.0", figures()) / "run.log").unlink()
    with pytest.raises(Failure, match="typ_temp_125_vdd_4.0: no run.log"):
        collect(CELL, tmp_path, SUPPLIES)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(Failure, match="no such folder of DC runs"):
        collect(CELL, tmp_path, SUPPLIES)


def test_no_runs_fail(tmp_path):
    (tmp_path / "spec" / f"{CELL}_dc").mkdir(parents=True)
    with pytest.raises(Failure, match="no DC runs"):
        collect(CELL, tmp_path, SUPPLIES)


# Rows that differ between points

def test_side_change_between_points_fails(tmp_path):
    write_run(tmp_path, "typ_temp_27_vdd_4.0", figures({f"{state}_qt_ic_ma": 0.0099 for state in STATES[CELL]}))
    write_run(tmp_path, "typ_temp_125_vdd_4.0", figures())
    with pytest.raises(Failure, match="on at some points"):
        headroom(CELL, tmp_path, "a test run", SUPPLIES)


@pytest.mark.parametrize("extra, other", [("typ_temp_27_vdd_4.0", "typ_temp_125_vdd_4.0"),
                                          ("typ_temp_125_vdd_4.0", "typ_temp_27_vdd_4.0")])
def test_row_at_one_point_only_fails(tmp_path, extra, other):
    write_run(tmp_path, extra, figures({"hold0d0_qt_ic_ma": 1e-6}))
    write_run(tmp_path, other, figures())
    holder, lacking = ("27", "125") if extra.startswith("typ_temp_27") else ("125", "27")
    with pytest.raises(Failure, match=f"tail are on at some points and off at others "
                                      f"\\(off devices at typ at {holder} C and 4 V but not at typ at {lacking} C"):
        headroom(CELL, tmp_path, "a test run", SUPPLIES)


def test_rows_differ_between_corners_fails(tmp_path):
    write_run(tmp_path, "typ_temp_27_vdd_4.0", figures())
    write_run(tmp_path, "slow_temp_27_vdd_3.8", figures({"track1_qc2_ic_ma": -1.0, "track0_qc2_ic_ma": -1.0,
                                                         "hold1d1_qc2_ic_ma": -1.0, "hold1d0_qc2_ic_ma": -1.0,
                                                         "hold0d1_qc2_ic_ma": -1.0, "hold0d0_qc2_ic_ma": -1.0}))
    with pytest.raises(Failure, match="clock pair are on at some points"):
        collect(CELL, tmp_path, SUPPLIES)


# Logs that can't give a table

def test_missing_figure_fails(tmp_path):
    values = figures()
    del values["hold0d0_qh2_ib_ua"]
    write_run(tmp_path, "typ_temp_27_vdd_4.0", values)
    with pytest.raises(Failure, match="no figure hold0d0_qh2_ib_ua"):
        collect(CELL, tmp_path, SUPPLIES)


@pytest.mark.parametrize("line", ["track1_qt_vce_v = 1.2.3", "track1_qt_vce_v = 1.2 V", "track1_qt_vce_v = ",
                                  "track1_qt_vce_v ="])
def test_garbled_figure_fails(tmp_path, line):
    write_run(tmp_path, "typ_temp_27_vdd_4.0", figures(), extra=line + "\n")
    with pytest.raises(Failure, match="cannot read"):
        collect(CELL, tmp_path, SUPPLIES)


def test_figure_given_twice_fails(tmp_path):
    write_run(tmp_path, "typ_temp_27_vdd_4.0", figures(), extra="hold1d1_qc1_vcb_v = 0.2\n")
    with pytest.raises(Failure, match="hold1d1_qc1_vcb_v is given 2 times"):
        collect(CELL, tmp_path, SUPPLIES)


@pytest.mark.parametrize("value", ["nan", "-nan", "NaN", "inf", "-inf", "1e999"])
def test_non_finite_figure_fails(tmp_path, value):
    write_run(tmp_path, "typ_temp_27_vdd_4.0", figures({"hold0d0_qc1_vcb_v": value}))
    with pytest.raises(Failure, match=f"hold0d0_qc1_vcb_v is {value}, not a finite number"):
        collect(CELL, tmp_path, SUPPLIES)


def test_non_finite_summary_figure_fails(tmp_path):
    write_run(tmp_path, "typ_temp_27_vdd_4.0", figures(), extra="vce_max_v = nan\n")
    with pytest.raises(Failure, match="vce_max_v is nan"):
        collect(CELL, tmp_path, SUPPLIES)


@pytest.mark.parametrize("extra", ["Error: the hold state with D high lost Q\n",
                                   "  Error: the latch did not track D low\n"])
def test_bench_error_line_fails(tmp_path, extra):
    run = write_run(tmp_path, "typ_temp_27_vdd_4.0", figures(), extra=extra)
    with pytest.raises(Failure, match=f"{run / 'run.log'}: the bench reports '{extra.strip()}'"):
        collect(CELL, tmp_path, SUPPLIES)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(Failure, match="no headroom levels"):
        headroom("nocell", tmp_path, "a test run", SUPPLIES)


# Corner supplies

def test_corner_supplies_from_the_limits_file(tmp_path):
    limits_file(tmp_path)
    assert corner_supplies(read_limits(tmp_path)) == SUPPLIES


@pytest.mark.parametrize("limits, message", [
    ({}, "no \\[\\[corner\\]\\] entries"),
    ({"corner": []}, "no \\[\\[corner\\]\\] entries"),
    ({"corner": ["typ"]}, "needs a name and a vdd"),
    ({"corner": [{"name": "typ"}]}, "needs a name and a vdd"),
    ({"corner": [{"vdd": 4.0}]}, "needs a name and a vdd"),
    ({"corner": [{"name": "typ", "vdd": "4.0"}]}, "needs a name and a vdd"),
    ({"corner": [{"name": "typ", "vdd": True}]}, "needs a name and a vdd"),
    ({"corner": [{"name": "typ", "vdd": math.nan}]}, "needs a name and a vdd"),
    ({"corner": [{"name": "typ", "vdd": 4.0}, {"name": "typ", "vdd": 3.8}]}, "corner typ is given twice"),
])
def test_garbled_corners_fail(limits, message):
    with pytest.raises(Failure, match=message):
        corner_supplies(limits)


# Datasheet block

def test_block_is_replaced_once(tmp_path):
    limits_file(tmp_path)
    write_run(tmp_path / "run", "typ_temp_27_vdd_4.0", figures())
    write_run(tmp_path / "run", "typ_temp_125", figures())
    sheet = sheet_file(tmp_path)
    write_headroom(tmp_path, CELL, "run")
    text = sheet.read_text()
    assert "stale figures" not in text and text.startswith("# head") and text.endswith("tail\n")
    assert "| Level | Device | 27 C, 4 V | 125 C, 4 V |" in text
    assert "| tail | on | 0.90 / 0.10 | 0.90 / 0.10 |" in text
    assert [line.split(" | ")[0] for line in text.splitlines() if line.startswith("| hold") or line.startswith("| track")] \
        == [f"| {state}" for state in STATES[CELL]]


def test_sheet_without_block_fails(tmp_path):
    sheet_file(tmp_path, "# head\n")
    with pytest.raises(Failure, match="headroom block"):
        write_headroom(tmp_path, CELL, "run")


def test_missing_limits_file_fails(tmp_path):
    write_run(tmp_path / "run", "typ_temp_27_vdd_4.0", figures())
    sheet = sheet_file(tmp_path)
    before = sheet.read_text()
    with pytest.raises(Failure, match="ecl.limits.toml: no such file"):
        write_headroom(tmp_path, CELL, "run")
    assert sheet.read_text() == before


def test_limits_without_corners_fail(tmp_path):
    limits_file(tmp_path, 'kit = "ihp-sg13g2"\n')
    write_run(tmp_path / "run", "typ_temp_27_vdd_4.0", figures())
    sheet_file(tmp_path)
    with pytest.raises(Failure, match="no \\[\\[corner\\]\\] entries"):
        write_headroom(tmp_path, CELL, "run")


@pytest.mark.parametrize("cell", sorted(LEVELS))
def test_levels_name_every_device_of_the_dc_bench_once(cell):
    bench = (Path(__file__).parent.parent / "benches" / f"{cell}_dc.sp").read_text()
    names = re.search(r"^set names = \( (.*) \)$", bench, re.M)[1].split()
    listed = [device for _, pairs in LEVELS[cell] for pair in pairs for device in pair]
    assert sorted(listed) == sorted(names)
    assert len(set(listed)) == len(listed)
