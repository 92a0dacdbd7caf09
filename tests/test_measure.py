import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ithaca.measure import MeasureError, main, phase_margin, read_wrdata, settled, swing_loss

WINDOW = 300e-9
TOLERANCE = 0.002
LEAST = 0.1
FIGURE = re.compile(r"\s*\w+\s*=")


def settle(points, least=LEAST):
    times = [ns * 1e-9 for ns, _ in points]
    values = [value for _, value in points]
    return settled(times, values, WINDOW, TOLERANCE, least)


def wrdata(path, rows, header=" time            itail          "):
    body = "".join(f" {time:.8e} {value: .8e} \n" for time, value in rows)
    path.write_text(header + "\n" + body)
    return path


def start_rows(count=600, dead=False, final=2.5):
    # 2 ns steps: off until 100 ns, 2.6 mA until 200 ns, then the final value
    rows = []
    for index in range(count):
        value = 0.0 if dead or index < 50 else 2.6 if index < 100 else final
        rows.append((index * 2e-9, value))
    return rows


def run(argv, capsys):
    status = main(argv)
    return status, capsys.readouterr().out.splitlines()


def assert_failed(status, lines, message):
    assert status == 1
    assert any(line.startswith("Error: ") and message in line for line in lines), lines
    assert not any(FIGURE.match(line) for line in lines), lines


# Settling

@pytest.mark.parametrize("edge, passes", [(2.0039, True), (2.0041, False), (1.9961, True), (1.9959, False)])
def test_band_at_the_window_edge(edge, passes):
    # The window opens at 700 ns and the band is 2.0 +/- 0.004 mA
    points = [(0, 0.0), (100, 1.0), (200, 2.5), (690, 2.1), (710, edge), (800, 2.002), (1000, 2.0)]
    if passes:
        assert settle(points) == pytest.approx((2.0, 710e-9), rel=1e-9, abs=0)
    else:
        with pytest.raises(MeasureError, match="at 710 ns, outside 2 \\+/- 0.2 % within the last 300 ns"):
            settle(points)


def test_settling_time_is_the_first_sample_that_stays_in_band():
    points = [(0, 0.0), (50, 2.01), (60, 1.999), (70, 2.006), (80, 1.997), (400, 2.0)]
    assert settle(points) == pytest.approx((2.0, 80e-9), rel=1e-9, abs=0)


def test_run_shorter_than_window_fails():
    with pytest.raises(MeasureError, match="lasts 290 ns, shorter than the 300 ns window"):
        settle([(0, 2.0), (100, 2.0), (290, 2.0)])


@pytest.mark.parametrize("signal", [
    [(ns, 2.0 + (0.01 if ns % 20 else -0.01)) for ns in range(0, 1010, 10)],
    [(ns, 1.0 + ns / 1000) for ns in range(0, 1010, 10)],
])
def test_ringing_or_creeping_signal_fails(signal):
    with pytest.raises(MeasureError, match="still moving or ringing"):
        settle(signal)


@pytest.mark.parametrize("final", [0.0, 1e-9, -1e-9])
def test_signal_settling_at_zero_fails(final):
    with pytest.raises(MeasureError, match="did not start"):
        settle([(0, final), (500, final), (1000, final)])


@pytest.mark.parametrize("final", [0.1001, -0.1001])
def test_final_just_above_least(final):
    assert settle([(0, final), (500, final), (1000, final)]) == (final, 0.0)


@pytest.mark.parametrize("final", [0.0999, -0.0999])
def test_final_just_below_least_fails(final):
    with pytest.raises(MeasureError, match="is under 0.1 in magnitude"):
        settle([(0, final), (500, final), (1000, final)])


@pytest.mark.parametrize("times, values", [([], []), ([0.0, 1e-6], [2.0]), ([0.0, 1e-6], [2.0, float("nan")])])
def test_unusable_signal_fails(times, values):
    with pytest.raises(MeasureError):
        settled(times, values, WINDOW, TOLERANCE, LEAST)


# Swing loss

@pytest.mark.parametrize("loaded", [[1.9, 2.06], [2.06, 1.9]])
def test_worst_tail_below_the_single_in_either_order(loaded):
    # (2.0 - 1.9) / 2.0 is 5 %, (2.06 - 2.0) / 2.0 is 3 %
    assert swing_loss(2.0, loaded) == pytest.approx(5.0)


@pytest.mark.parametrize("loaded", [[1.98, 2.1], [2.1, 1.98]])
def test_worst_tail_above_the_single_in_either_order(loaded):
    # (2.0 - 1.98) / 2.0 is 1 %, (2.1 - 2.0) / 2.0 is 5 %
    assert swing_loss(2.0, loaded) == pytest.approx(5.0)


def test_equal_tails_lose_nothing():
    assert swing_loss(1.5, [1.5, 1.5, 1.5]) == 0.0


@pytest.mark.parametrize("single, loaded, message", [
    (2.0, [], "no loaded tail currents"),
    (2.0, [1.9, float("nan")], "nan is not a finite number"),
    (float("inf"), [1.9], "inf is not a finite number"),
    (0.0, [1.9], "0 is not positive"),
    (2.0, [1.9, 0.0], "0 is not positive"),
    (2.0, [-1.9], "-1.9 is not positive"),
])
def test_unusable_currents_fail(single, loaded, message):
    with pytest.raises(MeasureError, match=message):
        swing_loss(single, loaded)


# Reading wrdata files

GOOD = [(0.0, 0.0), (1e-9, 1.0), (2e-9, 2.0)]


def test_reads_the_columns(tmp_path):
    data = read_wrdata(wrdata(tmp_path / "start.txt", GOOD), ("time", "itail"), 3)
    assert data == {"time": [0.0, 1e-9, 2e-9], "itail": [0.0, 1.0, 2.0]}


@pytest.mark.parametrize("text, message", [
    ("time ibias\n0 0\n1e-9 1\n2e-9 2\n", ":1: vectors are 'time ibias', expected 'time itail'"),
    ("time\n0\n1e-9\n2e-9\n", ":1: vectors are 'time', expected 'time itail'"),
    ("itail time\n0 0\n1e-9 1\n2e-9 2\n", ":1: vectors are 'itail time'"),
    ("time itail\n0 0\n1e-9\n2e-9 2\n", ":3: 1 fields, expected 2"),
    ("time itail\n0 0\n1e-9 1 1\n2e-9 2\n", ":3: 3 fields, expected 2"),
    ("time itail\n0 0\n\n2e-9 2\n", ":3: 0 fields, expected 2"),
    ("time itail\n0 0\n1e-9 1.0mA\n2e-9 2\n", ":3: '1.0mA' is not a number"),
    ("time itail\n0 0\n1e-9 1\n2e-9 nan\n", ":4: 'nan' is not a finite number"),
    ("time itail\n0 0\n1e-9 -inf\n2e-9 2\n", ":3: '-inf' is not a finite number"),
    ("time itail\n0 0\n1e-9 1\n1e-9 2\n", ":4: time 1e-09 does not follow 1e-09"),
    ("time itail\n0 0\n2e-9 1\n1e-9 2\n", ":4: time 1e-09 does not follow 2e-09"),
    ("time itail\n0 0\n1e-9 1\n", ": 2 rows, expected at least 3"),
    ("time itail\n", ": 0 rows, expected at least 3"),
    ("", ": empty file"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "start.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=re.escape(f"{path}{message}")):
        read_wrdata(path, ("time", "itail"), 3)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError, match="start.txt: no such file"):
        read_wrdata(tmp_path / "start.txt", ("time", "itail"), 3)


def test_folder_in_place_of_wrdata_fails(tmp_path):
    (tmp_path / "start.txt").mkdir()
    with pytest.raises(MeasureError, match="start.txt: "):
        read_wrdata(tmp_path / "start.txt", ("time", "itail"), 3)


# Start command

def test_start_prints_the_settled_tail(tmp_path, capsys):
    wrdata(tmp_path / "start.txt", start_rows())
    assert run(["start", str(tmp_path)], capsys) == (0, ["unit_tail_ma = 2.5", "settle_ns = 200"])


def test_start_reads_the_signoff_folder(tmp_path, capsys, monkeypatch):
    wrdata(tmp_path / "start.txt", start_rows())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run(["start"], capsys) == (0, ["unit_tail_ma = 2.5", "settle_ns = 200"])


@pytest.mark.parametrize("rows, message", [
    (start_rows(count=499), "499 rows, expected at least 500"),
    (start_rows(dead=True), "itail: the final value 0 is under 0.5"),
    (start_rows(final=0.49), "itail: the final value 0.49 is under 0.5"),
    (start_rows()[:-1] + [(599 * 2e-9, 2.6)], "itail: the signal is 2.5 at 1196 ns"),
])
def test_start_fails_on_bad_runs(tmp_path, capsys, rows, message):
    wrdata(tmp_path / "start.txt", rows)
    assert_failed(*run(["start", str(tmp_path)], capsys), message)


def test_start_without_data_fails(tmp_path, capsys):
    assert_failed(*run(["start", str(tmp_path)], capsys), "start.txt: no such file")


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert_failed(*run(["start"], capsys), "give FOLDER or set SIGNOFF_DIR")


# Load command

def test_load_prints_the_worst_loss(tmp_path, capsys):
    (tmp_path / "load.txt").write_text("single = 2.0\n\nloaded = 2.06\nloaded = 1.9\n  loaded=2.02  \n\n")
    assert run(["load", str(tmp_path)], capsys) == (0, ["load_loss_pct = 5", "load_tails = 3"])


@pytest.mark.parametrize("text, message", [
    ("single = 2.0\nsingle = 2.0\nloaded = 1.9\n", ":2: expected one single line"),
    ("single = 2.0\nloaded = 1.9\nsingle = 2.0\n", ":3: expected one single line"),
    ("loaded = 1.9\nsingle = 2.0\n", ":1: a loaded line comes before the single line"),
    ("single = 2.0\nloaded = 1.9\nunloaded = 2.0\n", ":3: unknown name 'unloaded'"),
    ("single = 2.0\nloaded = 1.9 mA\n", ":2: expected 'single = NUMBER' or 'loaded = NUMBER'"),
    ("single = 2.0\nloaded = 1,9\n", ":2: '1,9' is not a number"),
    ("single = 2.0\nloaded = nan\n", ":2: 'nan' is not a finite number"),
    ("single = 2.0\n# tails\nloaded = 1.9\n", ":2: expected 'single = NUMBER'"),
    ("single = 2.0\n\n", ": no loaded line"),
    ("", ": no single line"),
    ("single = 2.0\nloaded = 0\n", ": tail current 0 is not positive"),
])
def test_load_fails_on_garbled_files(tmp_path, capsys, text, message):
    path = tmp_path / "load.txt"
    path.write_text(text)
    assert_failed(*run(["load", str(tmp_path)], capsys), f"{path}{message}")


def test_load_without_data_fails(tmp_path, capsys):
    assert_failed(*run(["load", str(tmp_path)], capsys), "load.txt: no such file")


def test_module_entry(tmp_path):
    (tmp_path / "load.txt").write_text("single = 2.0\nloaded = 1.98\nloaded = 2.1\n")
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "ithaca.measure", "load"], cwd=Path(__file__).parent.parent,
                            capture_output=True, text=True, env=environment)
    assert (result.returncode, result.stdout) == (0, "load_loss_pct = 5\nload_tails = 2\n")

    (tmp_path / "load.txt").unlink()
    result = subprocess.run([sys.executable, "-m", "ithaca.measure", "load"], cwd=Path(__file__).parent.parent,
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert result.stdout == f"Error: {tmp_path / 'load.txt'}: no such file\n"


# Phase margin

def loop(poles, gain, frequencies):
    real, imag = [], []
    for frequency in frequencies:
        value = complex(gain)
        for pole in poles:
            value /= 1 + 1j * frequency / pole
        real.append(value.real)
        imag.append(value.imag)
    return real, imag


SWEEP = [10 ** (5 + index / 100) for index in range(701)]


def test_single_pole_has_ninety_degrees():
    # 100 / (1 + jf/1 MHz) crosses unity at 99.995 MHz, where the lag is atan(99.995) = 89.43 degrees
    unity, margin = phase_margin(SWEEP, *loop([1e6], 100, SWEEP))
    assert unity == pytest.approx(99.995e6, rel=1e-3)
    assert margin == pytest.approx(180 - 89.427, abs=0.05)


def test_two_poles_by_hand():
    # 100 / ((1 + jf/1 MHz)(1 + jf/100 MHz)): |T| = 1 at 78.6 MHz, lag 89.27 + 38.17 = 127.4 degrees
    unity, margin = phase_margin(SWEEP, *loop([1e6, 1e8], 100, SWEEP))
    assert unity == pytest.approx(78.6e6, rel=5e-3)
    assert margin == pytest.approx(52.6, abs=0.3)


def test_third_pole_takes_the_phase_past_180_degrees():
    # three poles at 10 MHz with a gain of 100 cross unity where the lag is over 180 degrees
    unity, margin = phase_margin(SWEEP, *loop([1e7, 1e7, 1e7], 100, SWEEP))
    assert margin < 0


def test_loop_that_never_crosses_unity_fails():
    with pytest.raises(MeasureError, match="stays above unity"):
        phase_margin(SWEEP[:100], *loop([1e6], 100, SWEEP[:100]))


@pytest.mark.parametrize("real, imag, message", [
    ([0.5, 0.2], [0.0, -0.1], "starts at 0.5"),
    ([-10.0, -1.0], [0.0, 0.1], "not negative"),
    ([10.0, float("nan")], [0.0, 0.0], "not a finite number"),
    ([10.0], [0.0, 0.0], "1 real and 2 imaginary"),
])
def test_garbled_loop_gain_fails(real, imag, message):
    with pytest.raises(MeasureError, match=message):
        phase_margin([1e6, 2e6][:max(len(real), len(imag))], real, imag)


def test_frequencies_that_do_not_increase_fail():
    with pytest.raises(MeasureError, match="do not increase"):
        phase_margin([1e6, 1e6], [10.0, 0.5], [0.0, -0.5])
