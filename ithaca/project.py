"""Project root, limits file and tool lookup shared by the sub-commands."""

import os
import shutil
import tomllib
from pathlib import Path

LIMITS = Path("signoff/ecl.limits.toml")
CONFIG = Path("signoff/ecl.toml")
SUPPORTED_KIT = "ihp-sg13g2"


class Failure(Exception):
    """A step that cannot go on, with the exit status to leave with."""

    def __init__(self, message, status=1):
        super().__init__(message)
        self.status = status


def find_root(option=None):
    chosen = option or os.environ.get("ITHACA_ROOT") or os.getcwd()
    root = Path(chosen).resolve()
    if not root.is_dir():
        raise Failure(f"{chosen}: no such project folder")
    return root


def read_limits(root):
    path = root / LIMITS
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise Failure(f"{LIMITS}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{LIMITS}: {error}") from None


def library_cells(limits):
    cells = limits.get("library", {}).get("cells")
    if not isinstance(cells, list) or not all(isinstance(c, str) for c in cells):
        raise Failure(f"{LIMITS}: [library] cells must be a list of names")
    return cells


def klayout_path(limits):
    kit = limits.get("kit")
    if kit != SUPPORTED_KIT:
        raise Failure(f"{LIMITS}: kit {kit!r} is not supported, only {SUPPORTED_KIT}")
    pdk_root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    folder = pdk_root / kit / "libs.tech" / "klayout"
    if not folder.is_dir():
        raise Failure(f"{folder}: no such folder, check PDK_ROOT")
    return folder


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        raise Failure(f"{name} not found on PATH")
    return path
