"""Layout build: KLayout macro per cell, then GDS and LEF into place."""

import importlib
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from ithaca.project import Failure, klayout_path, library_cells, read_limits, require_tool

LOG_TAIL = 20


def macro_path(root, cell):
    return root / "cells" / cell / f"{cell}.rb"


def select_cells(root, names, known):
    unknown = [name for name in names if name not in known]
    if unknown:
        noun = "cell" if len(unknown) == 1 else "cells"
        raise Failure(f"unknown {noun} {', '.join(unknown)} (not in [library] cells)", status=2)

    if not names:
        names = [cell for cell in known if macro_path(root, cell).is_file()]
        if not names:
            raise Failure("no cell in [library] cells has a macro")

    cells = list(dict.fromkeys(names))
    for cell in cells:
        if not macro_path(root, cell).is_file():
            raise Failure(f"cells/{cell}/{cell}.rb: no such macro")
    return cells


def run_klayout(root, cell, klayout, environment):
    folder = root / "build" / "run" / f"build-{cell}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Views from an earlier build go first, so a failed build leaves none that look current
    for view in (root / "build" / "gds" / f"{cell}.gds", root / "build" / "lef" / f"{cell}.lef"):
        view.unlink(missing_ok=True)

    # Both paths are absolute because KLayout runs inside the run folder.
    gds = folder / f"{cell}.gds"
    log = folder / "klayout.log"
    command = [klayout, "-zz", "-rd", f"out={gds}", "-r", str(macro_path(root, cell))]
    with open(log, "wb") as output:
        # The kit's PCell library writes preprocessed modules under the temporary folder by
        # fixed names, so parallel runs each get their own to avoid reading a half-written one.
        private = dict(environment, TMPDIR=str(folder))
        result = subprocess.run(command, cwd=folder, env=private,
                                stdin=subprocess.DEVNULL, stdout=output,
                                stderr=subprocess.STDOUT)

    lines = log.read_text(errors="replace").splitlines()
    relative_log = log.relative_to(root)
    if result.returncode != 0 or any(line.startswith("ERROR") for line in lines):
        tail = "\n".join(lines[-LOG_TAIL:])
        return (f"{cell}: KLayout failed with status {result.returncode}, "
                f"see {relative_log}\n{tail}")
    if not gds.is_file():
        return f"{cell}: the macro wrote no GDS (expected {gds.relative_to(root)}), see {relative_log}"
    if gds.stat().st_size == 0:
        return f"{cell}: the macro wrote an empty GDS ({gds.relative_to(root)}), see {relative_log}"
    return None


def lef_writers():
    try:
        module = importlib.import_module("ithaca.lef")
    except ModuleNotFoundError as error:
        if error.name != "ithaca.lef":
            raise
        raise Failure("ithaca/lef.py is missing, cannot write LEF") from None
    return module.write_lef, module.write_site_lef


def place_view(root, built, install_views):
    """Copy a built LEF into lef/, where the committed views live."""
    if not install_views:
        return built
    committed = root / "lef" / built.name
    committed.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(built, committed)
    return committed


def install(root, cell, write_lef, install_views):
    gds = root / "build" / "gds" / f"{cell}.gds"
    lef = root / "build" / "lef" / f"{cell}.lef"
    gds.parent.mkdir(parents=True, exist_ok=True)
    lef.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(root / "build" / "run" / f"build-{cell}" / f"{cell}.gds", gds)
    try:
        write_lef(str(gds), cell, str(lef))
    except (ValueError, OSError, RuntimeError) as error:
        lef.unlink(missing_ok=True)
        # KLayout raises RuntimeError for its own faults, which need no traceback
        cause = f"KLayout failed: {error}" if isinstance(error, RuntimeError) else error
        raise Failure(f"{cell}: no LEF written: {cause}") from None
    except BaseException:
        lef.unlink(missing_ok=True)
        raise
    lef = place_view(root, lef, install_views)
    print(f"ithaca: {cell}: {gds.relative_to(root)}, {lef.relative_to(root)}", file=sys.stderr)


def build(root, names, jobs=1, install_views=False):
    limits = read_limits(root)
    cells = select_cells(root, names, library_cells(limits))
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path(limits)))
    klayout = require_tool("klayout")
    write_lef, write_site_lef = lef_writers()

    # Results are taken in cell order, so messages and installed files do
    # not depend on which worker finishes first.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(run_klayout, root, cell, klayout, environment) for cell in cells]
        for cell, run in zip(cells, runs):
            try:
                problem = run.result()
                if problem:
                    raise Failure(problem)
                install(root, cell, write_lef, install_views)
            except Failure:
                pool.shutdown(wait=True, cancel_futures=True)
                raise

    site = root / "build" / "lef" / "ecl_site.lef"
    try:
        write_site_lef(str(site))
    except OSError as error:
        raise Failure(f"{site.relative_to(root)}: not written: {error}") from None
    site = place_view(root, site, install_views)
    print(f"ithaca: {site.relative_to(root)}", file=sys.stderr)
    return 0
