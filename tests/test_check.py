import shlex

import pytest

from ithaca.cli import main


def fake_signoff(folder, status, verdict):
    record = folder / "signoff.args"
    script = folder / "signoff"
    script.write_text(
        "#!/bin/sh\n"
        f"printf '%s\\n' \"$PWD\" \"$@\" > {shlex.quote(str(record))}\n"
        f"echo {shlex.quote(verdict)}\n"
        f"exit {status}\n"
    )
    script.chmod(0o755)
    return record


def check(project, *flags):
    return main(["--root", str(project), "check", *flags])


def test_no_flags_is_usage_error(project, bin_folder, capsys):
    record = fake_signoff(bin_folder, 0, "SIGNOFF PASS")
    assert check(project) == 2
    assert "usage:" in capsys.readouterr().err
    assert not record.exists()


@pytest.mark.parametrize("status, verdict", [(1, "SIGNOFF FAIL"), (0, "SIGNOFF PASS")])
def test_drc_only(project, bin_folder, capfd, status, verdict):
    record = fake_signoff(bin_folder, status, verdict)
    assert check(project, "--drc") == status
    assert verdict in capfd.readouterr().out
    assert record.read_text().splitlines() == [
        str(project), "run", "signoff/ecl.toml", "--only", "drc"]


def test_drc_and_lvs(project, bin_folder):
    record = fake_signoff(bin_folder, 0, "SIGNOFF PASS")
    assert check(project, "--lvs", "--drc") == 0
    assert record.read_text().splitlines()[-1] == "drc,lvs"


def test_signoff_not_on_path(project, monkeypatch, tmp_path, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    assert check(project, "--drc") != 0
    assert "signoff not found on PATH" in capsys.readouterr().err
