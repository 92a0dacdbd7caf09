from pathlib import Path

from ithaca.cli import main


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


def test_macro_without_gds(project, lef_calls, capsys):
    assert build(project, "blank") != 0
    assert "blank: the macro wrote no GDS" in capsys.readouterr().err
    log = project / "build" / "run" / "build-blank" / "klayout.log"
    assert "no layout from this macro" in log.read_text()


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
