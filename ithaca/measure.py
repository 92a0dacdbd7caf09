"""Figures of the bias_tail start and load benches from the data their decks write."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

# Start bench
START_FILE = "start.txt"
START_NAMES = ("time", "itail")
START_ROWS = 500
SETTLE_WINDOW = 300e-9
SETTLE_TOLERANCE = 0.002
# A bias that never started settles near zero, and one held by leakage or avalanche
# in a wrong state stays far under the 1.3 mA least of any corner
LEAST_TAIL_MA = 0.5

# Load bench
LOAD_FILE = "load.txt"
LOAD_LINE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    """A figure that cannot be measured from the data."""


def read_lines(path):
    try:
        return path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None


def read_number(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}:{number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{number}: '{text}' is not a finite number")
    return value


def read_wrdata(path, names, least):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    lines = read_lines(path)
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0].split()
    if header != list(names):
        raise MeasureError(f"{path}:1: vectors are '{' '.join(header)}', expected '{' '.join(names)}'")

    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for column, field in zip(columns, fields):
            column.append(read_number(path, number, field))
        scale = columns[0]
        if len(scale) > 1 and scale[-1] <= scale[-2]:
            raise MeasureError(f"{path}:{number}: {names[0]} {scale[-1]:g} does not follow {scale[-2]:g}")

    rows = len(lines) - 1
    if rows < least:
        raise MeasureError(f"{path}: {rows} rows, expected at least {least}")
    return dict(zip(names, columns))


def settled(times, values, window, tolerance, least):
    """Final value and settling time of a signal that holds within tolerance over the last window."""
    if not values or len(times) != len(values):
        raise MeasureError(f"{len(times)} times and {len(values)} values, expected equal counts above zero")
    if not all(math.isfinite(value) for value in [*times, *values]):
        raise MeasureError("the signal holds a value that is not a finite number")

    span = times[-1] - times[0]
    if span < window:
        raise MeasureError(f"the run lasts {span * 1e9:g} ns, shorter than the {window * 1e9:g} ns window")

    final = values[-1]
    if abs(final) < least:
        raise MeasureError(f"the final value {final:g} is under {least:g} in magnitude (the circuit did not start)")

    # The settling time is the first sample of the last stretch inside the band
    band = tolerance * abs(final)
    start = len(values) - 1
    while start > 0 and abs(values[start - 1] - final) <= band:
        start -= 1
    if start > 0 and times[start - 1] >= times[-1] - window:
        raise MeasureError(f"the signal is {values[start - 1]:g} at {times[start - 1] * 1e9:g} ns, outside "
                           f"{final:g} +/- {tolerance * 100:g} % within the last {window * 1e9:g} ns "
                           f"(still moving or ringing)")
    return final, times[start]


def swing_loss(single, loaded):
    """Largest swing change in percent of the loaded tails against the lone tail."""
    if not loaded:
        raise MeasureError("no loaded tail currents")
    for current in [single, *loaded]:
        if not math.isfinite(current):
            raise MeasureError(f"tail current {current} is not a finite number")
        if current <= 0:
            raise MeasureError(f"tail current {current:g} is not positive")

    # A rail that rises under load moves the swing as well, so the loss is a magnitude
    return 100 * max(abs(1 - current / single) for current in loaded)


def phase_margin(frequencies, real, imag):
    """Unity-gain frequency and phase margin in degrees of a loop gain given as its return ratio."""
    if not frequencies or not len(frequencies) == len(real) == len(imag):
        raise MeasureError(f"{len(frequencies)} frequencies, {len(real)} real and {len(imag)} imaginary parts")
    for value in [*frequencies, *real, *imag]:
        if not math.isfinite(value):
            raise MeasureError(f"the loop gain holds {value}, not a finite number")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise MeasureError("the frequencies do not increase")

    magnitude = [math.hypot(x, y) for x, y in zip(real, imag)]
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain starts at {magnitude[0]:g}, which is no loop to judge")
    if real[0] <= 0:
        raise MeasureError(f"the loop gain starts at a phase of {math.degrees(math.atan2(imag[0], real[0])):g} degrees, "
                           "so the feedback is not negative")

    # The return ratio starts near 0 degrees, so the margin is 180 degrees less the lag at unity
    lag = [-math.degrees(math.atan2(imag[0], real[0]))]
    for index in range(1, len(real)):
        step = -math.degrees(math.atan2(imag[index], real[index])) - lag[-1]
        step -= 360 * round(step / 360)
        lag.append(lag[-1] + step)

    for index in range(1, len(magnitude)):
        if magnitude[index] <= 1 < magnitude[index - 1]:
            # interpolate in log frequency and log magnitude
            share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
            unity = math.exp(math.log(frequencies[index - 1])
                             + share * (math.log(frequencies[index]) - math.log(frequencies[index - 1])))
            crossing = lag[index - 1] + share * (lag[index] - lag[index - 1])
            return unity, 180 - crossing
    raise MeasureError(f"the loop gain stays above unity up to {frequencies[-1]:g} Hz")


def read_load(path):
    """The single and loaded tail currents of a load bench run, in mA."""
    path = Path(path)
    lines = read_lines(path)

    single, loaded = None, []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = LOAD_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: expected 'single = NUMBER' or 'loaded = NUMBER'")
        name, text = match.groups()
        value = read_number(path, number, text)

        if name == "single":
            if single is not None or loaded:
                raise MeasureError(f"{path}:{number}: expected one single line, ahead of the loaded lines")
            single = value
        elif name == "loaded":
            if single is None:
                raise MeasureError(f"{path}:{number}: a loaded line comes before the single line")
            loaded.append(value)
        else:
            raise MeasureError(f"{path}:{number}: unknown name '{name}'")

    if single is None:
        raise MeasureError(f"{path}: no single line")
    if not loaded:
        raise MeasureError(f"{path}: no loaded line")
    return single, loaded


def measure_start(folder):
    path = folder / START_FILE
    data = read_wrdata(path, START_NAMES, START_ROWS)
    try:
        final, when = settled(data["time"], data["itail"], SETTLE_WINDOW, SETTLE_TOLERANCE, LEAST_TAIL_MA)
    except MeasureError as error:
        raise MeasureError(f"{path}: itail: {error}") from None
    return {"unit_tail_ma": final, "settle_ns": when * 1e9}


def measure_load(folder):
    path = folder / LOAD_FILE
    single, loaded = read_load(path)
    try:
        loss = swing_loss(single, loaded)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return {"load_loss_pct": loss, "load_tails": len(loaded)}


BENCHES = {"start": measure_start, "load": measure_load}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ithaca.measure",
                                     description="Print the figures of a bias_tail bench run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", metavar="FOLDER", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder: give FOLDER or set SIGNOFF_DIR")
        figures = BENCHES[args.bench](Path(folder))
    except MeasureError as error:
        print(f"Error: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
