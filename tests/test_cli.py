import subprocess
import sys
from pathlib import Path

import pytest

from ithaca.cli import PENDING, main


@pytest.mark.parametrize("command", PENDING)
def test_pending_commands(command, capsys):
    assert main([command, "--corner", "typ"]) == 2
    assert f"ithaca: {command} is not built yet" in capsys.readouterr().err


def test_no_command(capsys):
    assert main([]) == 2
    assert "usage:" in capsys.readouterr().err


def test_module_entry():
    result = subprocess.run([sys.executable, "-m", "ithaca", "sens"], cwd=Path(__file__).parent.parent,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr == "ithaca: sens is not built yet\n"
