import os
import shutil
import sys
import types
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"

MACROS = {
    "tiny": "labelled_box.rb",
    "small": "labelled_box.rb",
    "broken": "raises.rb",
    "blank": "writes_nothing.rb",
    "probe": "records_tmpdir.rb",
    "noisy": "error_line.rb",
    "hollow": "empty_gds.rb",
    "garbled": "garbled_gds.rb",
}


class LefCalls(list):
    """Calls to the stand-in LEF writers, and the error to raise for a cell."""

    def __init__(self):
        super().__init__()
        self.errors = {}


@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    shutil.copy(CASES / "ecl.limits.toml", root / "signoff" / "ecl.limits.toml")
    shutil.copy(CASES / "ecl.toml", root / "signoff" / "ecl.toml")
    for cell, macro in MACROS.items():
        (root / "cells" / cell).mkdir(parents=True)
        shutil.copy(CASES / macro, root / "cells" / cell / f"{cell}.rb")

    # An empty kit folder is enough for the test macros.
    pdk = tmp_path / "pdk"
    (pdk / "ihp-sg13g2" / "libs.tech" / "klayout").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    monkeypatch.delenv("ITHACA_ROOT", raising=False)
    return root


@pytest.fixture
def lef_calls(monkeypatch):
    calls = LefCalls()

    def write_lef(gds_path, cell, lef_path):
        calls.append((gds_path, cell, lef_path))
        if cell in calls.errors:
            # Leave a partial view behind, as a write cut short would
            Path(lef_path).write_text(f"MACRO {cell}\n")
            raise calls.errors[cell]
        Path(lef_path).write_text(f"MACRO {cell}\nEND {cell}\n")

    def write_site_lef(lef_path):
        calls.append((lef_path,))
        Path(lef_path).write_text("SITE ecl_site\nEND ecl_site\n")

    module = types.ModuleType("ithaca.lef")
    module.write_lef = write_lef
    module.write_site_lef = write_site_lef
    monkeypatch.setitem(sys.modules, "ithaca.lef", module)
    return calls


@pytest.fixture
def bin_folder(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return folder
