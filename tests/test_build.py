import subprocess
import sys
from pathlib import Path

import pytest

from ithaca.cli import main
from ithaca.lef import LefError

REPOSITORY = Path(__file__).parent.parent


def build(project, *arguments):
    return main(["--root", str(project), "build", *arguments])


def test_unknown_cell(project, lef_calls, capsys):
    assert build(project, "tiny", "ecl_nosuch") == 2
    assert "ecl_nosuch" in capsys.readouterr().err
    assert not (project / "build").exists()


def test_missing_macro(project, lef_calls, capsys):
    assert build(project, "absent") != 0
    assert "cells/absent/absent.rb: no such macro" in capsys.readouterr().err
    assert not (project / "build").exists()


def test_wrong_kit(project, lef_calls, capsys):
    limits = project / "signoff" / "ecl.limits.toml"
    limits.write_text(limits.read_text().replace('"ihp-sg13g2"', '"nokit"'))
    assert build(project, "tiny") != 0
    error = capsys.readouterr().err
    assert error.startswith("ithaca: ") and "nokit" in error


def test_missing_kit_folder(project, lef_calls, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    assert build(project, "tiny") != 0
    assert "libs.tech/klayout" in capsys.readouterr().err


def test_klayout_not_on_path(project, lef_calls, monkeypatch, tmp_path, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert build(project, "tiny") != 0
    assert "klayout not found on PATH" in capsys.readouterr().err


def test_klayout_error(project, lef_calls, capsys):
    assert build(project, "broken") != 0
    error = capsys.readouterr().err
    assert "broken: KLayout failed" in error
    assert "macro failed on purpose" in error
    assert not (project / "build" / "gds" / "broken.gds").exists()
    assert lef_calls == []


def test_klayout_error_removes_earlier_views(project, lef_calls):
    views = [project / "build" / "gds" / "broken.gds", project / "build" / "lef" / "broken.lef"]
    for view in views:
        view.parent.mkdir(parents=True, exist_ok=True)
        view.write_text("left from an earlier build\n")
    assert build(project, "broken") != 0
    assert not any(view.exists() for view in views)


def test_error_line_with_status_zero_fails(project, lef_calls, capsys):
    assert build(project, "noisy") != 0
    error = capsys.readouterr().err
    assert "noisy: KLayout failed with status 0" in error
    assert "ERROR: the macro reports a fault" in error
    assert (project / "build" / "run" / "build-noisy" / "noisy.gds").stat().st_size > 0
    assert not (project / "build" / "gds" / "noisy.gds").exists()
    assert lef_calls == []


def test_macro_without_gds(project, lef_calls, capsys):
    assert build(project, "blank") != 0
    assert "blank: the macro wrote no GDS" in capsys.readouterr().err
    log = project / "build" / "run" / "build-blank" / "klayout.log"
    assert "no layout from this macro" in log.read_text()


def test_empty_gds_fails(project, lef_calls, capsys):
    assert build(project, "hollow") != 0
    assert "hollow: the macro wrote an empty GDS" in capsys.readouterr().err
    assert (project / "build" / "run" / "build-hollow" / "hollow.gds").stat().st_size == 0
    assert not (project / "build" / "gds" / "hollow.gds").exists()
    assert lef_calls == []


def test_garbled_gds_stops_the_build(project, capsys):
    assert build(project, "garbled", "tiny") == 1
    error = capsys.readouterr().err
    assert error.startswith("ithaca: garbled: no LEF written: ")
    assert "build/gds/garbled.gds: cannot read the layout" in error
    assert not (project / "build" / "lef" / "garbled.lef").exists()
    assert not (project / "build" / "lef" / "ecl_site.lef").exists()

    # Same from the shell, which must end without a traceback
    result = subprocess.run([sys.executable, "-m", "ithaca", "--root", str(project), "build", "garbled"],
                            cwd=REPOSITORY, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("ithaca: garbled: no LEF written: ")
    assert "Traceback" not in result.stderr


@pytest.mark.parametrize("fault", [LefError("tiny has no labelled signal pin"),
                                   RuntimeError("Stream has unknown format"),
                                   OSError("No space left on device")])
def test_lef_error_stops_the_build(project, lef_calls, capsys, fault):
    stale = project / "build" / "lef" / "tiny.lef"
    stale.parent.mkdir(parents=True)
    stale.write_text("MACRO tiny\nEND tiny\n")
    committed = project / "lef" / "tiny.lef"
    committed.parent.mkdir()
    committed.write_text("committed view\n")
    lef_calls.errors["tiny"] = fault

    assert build(project, "--install", "tiny", "small") == 1
    error = capsys.readouterr().err
    assert error.startswith("ithaca: tiny: no LEF written: ") and str(fault) in error
    assert error.count("\n") == 1
    assert not stale.exists()
    assert committed.read_text() == "committed view\n"
    assert [call[1:2] for call in lef_calls] == [("tiny",)]
    assert not (project / "lef" / "ecl_site.lef").exists()


def test_fault_in_our_own_code_is_not_hidden(project, lef_calls):
    lef_calls.errors["tiny"] = TypeError("a fault in the LEF writer itself")
    with pytest.raises(TypeError):
        build(project, "tiny")
    assert not (project / "build" / "lef" / "tiny.lef").exists()


def test_build_two_cells_in_parallel(project, lef_calls, capsys):
    stale = project / "build" / "run" / "build-tiny" / "stale.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("left from an earlier run\n")

    assert build(project, "-j", "2", "tiny", "small") == 0

    for cell in ("tiny", "small"):
        gds = project / "build" / "gds" / f"{cell}.gds"
        assert gds.stat().st_size > 0
        assert gds.read_bytes() == (project / "build" / "run" / f"build-{cell}" / f"{cell}.gds").read_bytes()
        assert (project / "build" / "lef" / f"{cell}.lef").read_text().startswith(f"MACRO {cell}")
    assert (project / "build" / "lef" / "ecl_site.lef").is_file()
    assert not (project / "lef").exists()
    assert not stale.exists()

    built = project / "build"
    assert lef_calls == [
        (str(built / "gds" / "tiny.gds"), "tiny", str(built / "lef" / "tiny.lef")),
        (str(built / "gds" / "small.gds"), "small", str(built / "lef" / "small.lef")),
        (str(built / "lef" / "ecl_site.lef"),),
    ]
    lines = capsys.readouterr().err.splitlines()
    assert [line.split(":")[1].strip() for line in lines] == ["tiny", "small", "build/lef/ecl_site.lef"]


def test_install_copies_views_into_lef(project, lef_calls, capsys):
    assert build(project, "--install", "tiny") == 0
    for name in ("tiny.lef", "ecl_site.lef"):
        assert (project / "lef" / name).read_bytes() == (project / "build" / "lef" / name).read_bytes()
    lines = capsys.readouterr().err.splitlines()
    assert [line.split(":")[-1].strip() for line in lines] == ["build/gds/tiny.gds, lef/tiny.lef", "lef/ecl_site.lef"]


def test_root_from_environment(project, lef_calls, monkeypatch, capsys):
    monkeypatch.setenv("ITHACA_ROOT", str(project))
    assert main(["build", "absent"]) != 0
    assert "no such macro" in capsys.readouterr().err


def test_root_from_current_folder(project, lef_calls, monkeypatch, capsys):
    monkeypatch.chdir(project)
    assert main(["build", "ecl_nosuch"]) == 2
    assert "ecl_nosuch" in capsys.readouterr().err


def test_each_run_has_its_own_temporary_folder(project, lef_calls):
    assert build(project, "-j", "2", "probe", "tiny") == 0
    folder = project / "build" / "run" / "build-probe"
    assert (folder / "tmpdir.txt").read_text() == str(folder)
