import pytest

from ithaca.headroom import LEVELS, QUANTITIES, STATES, collect, headroom, write_headroom
from ithaca.project import Failure

CELL = "ecl_latch_noef"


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


def worst_of(points, level, side):
    return {key: next(row for row in rows if row[:2] == (level, side)) for key, rows in points}


def test_greatest_vce_and_least_vcb_in_either_order(tmp_path):
    write_run(tmp_path, "typ_temp_27_vdd_4.0", figures({"track1_qc2_vce_v": 1.3, "hold1d0_qc2_vce_v": 1.1,
                                                        "track0_qc2_vcb_v": -0.2, "hold1d1_qc2_vcb_v": 0.05}))
    write_run(tmp_path, "slow_temp_125_vdd_3.8", figures({"track1_qc2_vce_v": 1.1, "hold1d0_qc2_vce_v": 1.3,
                                                          "track0_qc2_vcb_v": 0.05, "hold1d1_qc2_vcb_v": -0.2}))
    for row in worst_of(collect(CELL, tmp_path), "clock pair", "off").values():
        assert row[2:] == (1.3, -0.2)


def test_on_threshold_at_ten_microamps(tmp_path):
    write_run(tmp_path, "typ_temp_27_vdd_4.0", figures({f"{state}_qt_ic_ma": 0.01 for state in STATES[CELL]}))
    write_run(tmp_path, "typ_temp_125_vdd_4.0", figures({f"{state}_qt_ic_ma": 0.0099 for state in STATES[CELL]}))
    points = dict(collect(CELL, tmp_path))
    assert ("tail", "on", 0.9, 0.1) in points["typ", 27.0, 4.0]
    assert ("tail", "off", 0.9, 0.1) in points["typ", 125.0, 4.0]


def test_side_change_between_points_fails(tmp_path):
    write_run(tmp_path, "typ_temp_27_vdd_4.0", figures({f"{state}_qt_ic_ma": 0.0099 for state in STATES[CELL]}))
    write_run(tmp_path, "typ_temp_125_vdd_4.0", figures())
    with pytest.raises(Failure, match="on at some points"):
        headroom(CELL, tmp_path, "a test run")


def test_missing_figure_fails(tmp_path):
    values = figures()
    del values["hold1d0_qh2_ib_ua"]
    write_run(tmp_path, "typ_temp_27_vdd_4.0", values)
    with pytest.raises(Failure, match="no figure hold1d0_qh2_ib_ua"):
        collect(CELL, tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "typ_temp_27_vdd_4.0", figures(), extra="track1_qt_vce_v = 1.2.3\n")
    with pytest.raises(Failure, match="cannot read"):
        collect(CELL, tmp_path)


def test_no_runs_fail(tmp_path):
    with pytest.raises(Failure, match="no DC runs"):
        collect(CELL, tmp_path)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(Failure, match="no headroom levels"):
        headroom("nocell", tmp_path, "a test run")


def test_block_is_replaced_once(tmp_path):
    write_run(tmp_path / "run", "typ_temp_27_vdd_4.0", figures())
    sheet = tmp_path / "doc" / "cells" / f"{CELL}.md"
    sheet.parent.mkdir(parents=True)
    sheet.write_text("# head\n<!-- headroom table: generated, do not edit -->\nstale figures\n<!-- end of headroom table -->\ntail\n")
    write_headroom(tmp_path, CELL, "run")
    text = sheet.read_text()
    assert "stale figures" not in text and text.startswith("# head") and text.endswith("tail\n")
    assert "| tail | on | 0.90 / 0.10 |" in text


def test_sheet_without_block_fails(tmp_path):
    sheet = tmp_path / "doc" / "cells" / f"{CELL}.md"
    sheet.parent.mkdir(parents=True)
    sheet.write_text("# head\n")
    with pytest.raises(Failure, match="headroom block"):
        write_headroom(tmp_path, CELL, "run")
