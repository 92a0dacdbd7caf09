"""Headroom table of a cell from the runs of its DC bench."""

import math
import re
from pathlib import Path

from ithaca.project import LIMITS, Failure, read_limits

# Stack levels of ecl_latch_noef, top first: pairs share a level
LEVELS = {
    "ecl_latch_noef": [
        ("data and hold pairs", [("qd1", "qd2"), ("qh1", "qh2")]),
        ("clock pair", [("qc1", "qc2")]),
        ("tail", [("qt",)]),
    ],
    "ecl_latch_ef": [
        ("data and hold pairs", [("qd1", "qd2"), ("qh1", "qh2")]),
        ("clock pair", [("qc1", "qc2")]),
        ("tail", [("qt",)]),
        ("first clock followers", [("qf1", "qf1n")]),
        ("first follower sinks", [("qs1", "qs1n")]),
        ("second clock followers", [("qf2", "qf2n")]),
        ("second follower sinks", [("qs2", "qs2n")]),
    ],
    "ecl_xor2": [
        ("upper pairs", [("qa1", "qa2"), ("qa3", "qa4")]),
        ("lower pair", [("qb1", "qb2")]),
        ("tail", [("qt",)]),
        ("B followers", [("qf", "qfn")]),
        ("follower sinks", [("qs", "qsn")]),
    ],
}
STATES = {
    "ecl_latch_noef": {
        "track1": "CLK high, D high, Q preset low and driven high",
        "track0": "CLK high, D low, Q preset high and driven low",
        "hold1d1": "CLK low, D high, Q held high",
        "hold1d0": "CLK low, D low, Q held high",
        "hold0d1": "CLK low, D high, Q held low",
        "hold0d0": "CLK low, D low, Q held low",
    },
}
STATES["ecl_latch_ef"] = STATES["ecl_latch_noef"]
STATES["ecl_xor2"] = {
    "a0b0": "A low, B low, Y low",
    "a0b1": "A low, B high, Y high",
    "a1b0": "A high, B low, Y high",
    "a1b1": "A high, B high, Y low",
}
QUANTITIES = ("vce_v", "vcb_v", "ic_ma", "ib_ua")
ON_CURRENT_MA = 0.01

# Headroom runs name their supply, the swing run uses the corner's own
POINT = re.compile(r"(?P<corner>\w+?)_temp_(?P<temp>-?\d+(?:\.\d+)?)(?:_vdd_(?P<vdd>\d+(?:\.\d+)?))?$")
FIGURE = re.compile(r"(\w+)\s*=\s*(.*)$")


def corner_supplies(limits):
    corners = limits.get("corner")
    if not isinstance(corners, list) or not corners:
        raise Failure(f"{LIMITS}: no [[corner]] entries")
    supplies = {}
    for corner in corners:
        name = corner.get("name") if isinstance(corner, dict) else None
        vdd = corner.get("vdd") if isinstance(corner, dict) else None
        number = isinstance(vdd, (int, float)) and not isinstance(vdd, bool)
        if not isinstance(name, str) or not number or not math.isfinite(vdd):
            raise Failure(f"{LIMITS}: every [[corner]] needs a name and a vdd in V")
        if name in supplies:
            raise Failure(f"{LIMITS}: corner {name} is given twice")
        supplies[name] = float(vdd)
    return supplies


def read_figures(log):
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        if line.lstrip().startswith("Error:"):
            raise Failure(f"{log}: the bench reports '{line.strip()}'")
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise Failure(f"{log}: cannot read the figure in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise Failure(f"{log}: {match[1]} is {match[2].strip()}, not a finite number")
        figures.setdefault(match[1], []).append(value)
    return figures


def device_table(cell, figures, log):
    devices = [name for _, pairs in LEVELS[cell] for pair in pairs for name in pair]
    table = {}
    for state in STATES[cell]:
        for device in devices:
            for quantity in QUANTITIES:
                key = f"{state}_{device}_{quantity}"
                values = figures.get(key, [])
                if not values:
                    raise Failure(f"{log}: no figure {key}")
                if len(values) > 1:
                    raise Failure(f"{log}: figure {key} is given {len(values)} times")
                table[state, device, quantity] = values[0]
    return table


def worst(cell, table):
    """Greatest Vce and least Vcb of the on and the off devices of each level."""
    rows = []
    for level, pairs in LEVELS[cell]:
        found = {"on": [], "off": []}
        for state in STATES[cell]:
            for pair in pairs:
                for device in pair:
                    # A reverse-active device carries a large negative Ic and counts as on
                    side = "on" if abs(table[state, device, "ic_ma"]) >= ON_CURRENT_MA else "off"
                    found[side].append((table[state, device, "vce_v"], table[state, device, "vcb_v"]))
        for side in ("on", "off"):
            if found[side]:
                rows.append((level, side, max(v[0] for v in found[side]), min(v[1] for v in found[side])))
    return rows


def point_of(run, supplies):
    match = POINT.match(run.name)
    if not run.is_dir() or not match:
        raise Failure(f"{run}: not a run folder named CORNER_temp_T or CORNER_temp_T_vdd_V")
    corner = match["corner"]
    if corner not in supplies:
        raise Failure(f"{run}: corner {corner} is not in {LIMITS}")
    vdd = float(match["vdd"]) if match["vdd"] else supplies[corner]
    return corner, float(match["temp"]), vdd


def label(point):
    corner, temp, vdd = point
    return f"{corner} at {temp:g} C and {vdd:g} V"


def same_rows(cell, first, first_name, other, other_name):
    ours, theirs = {row[:2] for row in first}, {row[:2] for row in other}
    differing = sorted(ours ^ theirs)
    if differing:
        level, side = differing[0]
        holder, lacking = (first_name, other_name) if (level, side) in ours else (other_name, first_name)
        raise Failure(f"{cell}: the devices of {level} are on at some points and off at others "
                      f"({side} devices at {holder} but not at {lacking})")


def collect(cell, run, supplies):
    folder = Path(run) / "spec" / f"{cell}_dc"
    if not folder.is_dir():
        raise Failure(f"{folder}: no such folder of DC runs")

    # Two folders can give one point (the swing run and a headroom run at the corner's supply)
    merged = {}
    for entry in sorted(folder.iterdir()):
        point = point_of(entry, supplies)
        log = entry / "run.log"
        if not log.is_file():
            raise Failure(f"{entry}: no run.log")
        rows = worst(cell, device_table(cell, read_figures(log), log))
        if point in merged:
            earlier, name = merged[point]
            same_rows(cell, earlier, name, rows, entry.name)
            rows = [(level, side, max(vce, rows[index][2]), min(vcb, rows[index][3]))
                    for index, (level, side, vce, vcb) in enumerate(earlier)]
        merged[point] = rows, entry.name
    if not merged:
        raise Failure(f"{folder}: no DC runs")

    points = sorted((point, rows) for point, (rows, _) in merged.items())
    for point, rows in points[1:]:
        same_rows(cell, points[0][1], label(points[0][0]), rows, label(point))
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
            cells = [f"{rows[index][2]:.2f} / {rows[index][3]:.2f}" for _, rows in chosen]
            lines.append(f"| {level} | {side} | " + " | ".join(cells) + " |")
        lines.append("")
    lines += ["| State | Inputs and stored value |", "|---|---|"]
    lines += [f"| {name} | {text} |" for name, text in STATES[cell].items()]
    lines += ["", f"Devices carrying under {ON_CURRENT_MA * 1000:g} uA count as off. "
              f"Made by `python -m ithaca headroom {cell}` from {source}."]
    return "\n".join(lines) + "\n"


def headroom(cell, run, source, supplies):
    if cell not in LEVELS:
        raise Failure(f"{cell}: no headroom levels are defined for this cell", status=2)
    return markdown(cell, collect(cell, run, supplies), source)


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
    table = headroom(cell, root / run, source, corner_supplies(read_limits(root)))
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    sheet.write_text(f"{head}{BEGIN}\n{table}{END}{tail}")
    print(f"ithaca: wrote the headroom table of {cell} into {sheet.relative_to(root)}")
    return 0
