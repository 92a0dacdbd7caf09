"""Headroom table of a cell from the runs of its DC bench."""

import re
from pathlib import Path

from ithaca.project import Failure

# Stack levels of ecl_latch_noef, top first: pairs share a level
LEVELS = {
    "ecl_latch_noef": [
        ("data and hold pairs", [("qd1", "qd2"), ("qh1", "qh2")]),
        ("clock pair", [("qc1", "qc2")]),
        ("tail", [("qt",)]),
    ],
}
STATES = {
    "ecl_latch_noef": {
        "track1": "CLK and D high, so Q is high",
        "track0": "CLK high and D low, so Q is low",
        "hold1d1": "CLK low and D high, with Q held high",
        "hold1d0": "CLK and D low, with Q held high",
    },
}
QUANTITIES = ("vce_v", "vcb_v", "ic_ma", "ib_ua")
ON_CURRENT_MA = 0.01
POINT = re.compile(r"(?P<corner>[a-z]+)_temp_(?P<temp>-?\d+(?:\.\d+)?)_vdd_(?P<vdd>\d+(?:\.\d+)?)$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_figures(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise Failure(f"{log}: cannot read the figure in '{line.strip()}'") from None
    return figures


def device_table(cell, figures, log):
    devices = [name for _, pairs in LEVELS[cell] for pair in pairs for name in pair]
    table = {}
    for state in STATES[cell]:
        for device in devices:
            for quantity in QUANTITIES:
                key = f"{state}_{device}_{quantity}"
                if key not in figures:
                    raise Failure(f"{log}: no figure {key}")
                table[state, device, quantity] = figures[key]
    return table


def worst(cell, table):
    """Greatest Vce and least Vcb of the on and the off devices of each level."""
    rows = []
    for level, pairs in LEVELS[cell]:
        found = {"on": [], "off": []}
        for state in STATES[cell]:
            for pair in pairs:
                for device in pair:
                    side = "on" if table[state, device, "ic_ma"] >= ON_CURRENT_MA else "off"
                    found[side].append((table[state, device, "vce_v"], table[state, device, "vcb_v"]))
        for side in ("on", "off"):
            if found[side]:
                rows.append((level, side, max(v[0] for v in found[side]), min(v[1] for v in found[side])))
    return rows


def collect(cell, run):
    folder = Path(run) / "spec" / f"{cell}_dc"
    points = []
    for log in sorted(folder.glob("*/run.log")):
        match = POINT.match(log.parent.name)
        if not match:
            continue
        table = device_table(cell, read_figures(log), log)
        points.append(((match["corner"], float(match["temp"]), float(match["vdd"])), worst(cell, table)))
    if not points:
        raise Failure(f"{folder}: no DC runs at a temperature and supply point")
    return points


def markdown(cell, points, source):
    corners = sorted({corner for (corner, _, _), _ in points}, key=lambda name: (name != "typ", name))
    lines = []
    for corner in corners:
        chosen = sorted((key, rows) for key, rows in points if key[0] == corner)
        heads = [f"{temp:g} C, {vdd:g} V" for (_, temp, vdd), _ in chosen]
        lines += [f"Corner {corner}, greatest Vce / least Vcb in V:", ""]
        lines.append("| Level | Device | " + " | ".join(heads) + " |")
        lines.append("|---|---|" + "---|" * len(heads))
        for index, (level, side, _, _) in enumerate(chosen[0][1]):
            cells = []
            for _, rows in chosen:
                if rows[index][:2] != (level, side):
                    raise Failure(f"{cell}: the devices of {level} are on at some points and off at others")
                cells.append(f"{rows[index][2]:.2f} / {rows[index][3]:.2f}")
            lines.append(f"| {level} | {side} | " + " | ".join(cells) + " |")
        lines.append("")
    lines += ["| State | Inputs and stored value |", "|---|---|"]
    lines += [f"| {name} | {text} |" for name, text in STATES[cell].items()]
    lines += ["", f"Devices carrying under {ON_CURRENT_MA * 1000:g} uA count as off. "
              f"Made by `python -m ithaca headroom {cell}` from {source}."]
    return "\n".join(lines) + "\n"


def headroom(cell, run, source):
    if cell not in LEVELS:
        raise Failure(f"{cell}: no headroom levels are defined for this cell", status=2)
    return markdown(cell, collect(cell, run), source)


DEFAULT_RUN = "build/signoff/ecl"
BEGIN = "<!-- headroom table: generated, do not edit -->"
END = "<!-- end of headroom table -->"


def write_headroom(root, cell, run):
    sheet = root / "doc" / "cells" / f"{cell}.md"
    if not sheet.is_file():
        raise Failure(f"{sheet}: no such datasheet")
    text = sheet.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise Failure(f"{sheet}: needs exactly one headroom block")
    source = f"the {cell}_dc runs in {run}"
    if run == DEFAULT_RUN:
        source += ", which `signoff run signoff/ecl.toml` makes on the extracted netlist"
    table = headroom(cell, root / run, source)
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    sheet.write_text(f"{head}{BEGIN}\n{table}{END}{tail}")
    print(f"ithaca: wrote the headroom table of {cell} into {sheet.relative_to(root)}")
    return 0
