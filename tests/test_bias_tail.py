import math
import os
import subprocess
import sys

import pytest

from ithaca.measure import MeasureError
from test_benches import BIAS, ROOT, one, run_deck

sys.path.insert(0, str(ROOT / "benches" / "probes"))
from bias_tail_loop import loop_gain  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333e-5

# rsil as the kit's PCell sizes it: 7.0 ohm/sq and 4.5 ohm um at each end
SHEET = 7.0
END = 4.5


def rsil(segments, length, width):
    return segments * (SHEET * length / width + 2 * END / width)


def hand_calculation(vcc=4.0, temp=27.0):
    """Bandgap voltage and V_RE of bias_tail from the drawn sizes and the device table."""
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    r1 = rsil(4, 21.33, 0.5)
    r2 = rsil(2, 21.83, 1.0)
    r3 = rsil(1, 14.53, 1.0)
    rbe = rsil(7, 17.78, 1.0)
    rv = rsil(15, 21.66, 0.5)

    # Vbe of an Nx = 1 npn13G2: 0.86 V at 0.7 mA and 0.93 V at 2.2 mA, 27 C
    def vbe(current):
        return 0.86 + thermal * math.log(current / 0.7e-3)

    # the replica runs near the tail's 2 mA
    vbe3 = 0.93 + thermal * math.log(1.9 / 2.2)

    v_re = 0.25
    for _ in range(50):
        vb = vbe3 + v_re
        current1 = 0.3e-3
        for _ in range(50):
            current1 = (vb - vbe(current1)) / r1

        # Q2 (Nx = 8): I2 R3 = VT ln(8 I1 / I2), by bisection
        low, high = 1e-6, 8 * current1
        for _ in range(100):
            current2 = (low + high) / 2
            if current2 * r3 > thermal * math.log(8 * current1 / current2):
                high = current2
            else:
                low = current2
        delta_vbe = current2 * r3

        bandgap = vbe3 + rbe / r3 * delta_vbe
        v_re = r2 / rbe * bandgap - r2 / rv * (vcc - vbe3)
    return {"bandgap_v": bandgap, "v_re_v": v_re, "delta_vbe_v": delta_vbe, "vbe3_v": vbe3,
            "ratio_rbe_r3": rbe / r3, "r2": r2, "rbe": rbe, "r3": r3, "rv": rv, "r1": r1}


def run_bias_deck(folder, deck, schematic=BIAS, change=()):
    return run_deck(folder, deck, change=change, bias=schematic)


def measure(bench, folder):
    done = subprocess.run([sys.executable, "-m", "ithaca.measure", bench, str(folder)], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    return done.returncode, done.stdout


def cut_feed(tmp_path):
    """The schematic with RF open, which leaves the reference with no start-up path."""
    text = BIAS.read_text()
    old = "XRFA VCC rf_1 VEE rsil"
    assert old in text
    path = tmp_path / "no_feed.spice"
    path.write_text(text.replace(old, "XRFA nowhere rf_1 VEE rsil"))
    return path


PROBES = ('echo "vre_v = $&vre_v"\n',
          'echo "vre_v = $&vre_v"\nlet n2_v = v(xdut.n2)\nlet e2_v = v(xdut.e2)\n'
          'echo "n2_v = $&n2_v"\necho "e2_v = $&e2_v"\n')


@pytest.fixture(scope="module")
def dc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_dc")
    status, output, figures = run_bias_deck(folder, "bias_tail_dc.sp", change=[PROBES])
    assert status == 0 and "Error" not in output, output[-2000:]
    return folder, figures


# against the hand calculation at typ, 27 C and 4.0 V

def test_bandgap_voltage_against_the_hand_calculation(dc):
    _, figures = dc
    hand = hand_calculation()
    simulated = one(figures, "n2_v") + hand["ratio_rbe_r3"] * one(figures, "e2_v")
    assert 1.2 < hand["bandgap_v"] < 1.45
    assert simulated == pytest.approx(hand["bandgap_v"], rel=0.05)
    assert one(figures, "e2_v") == pytest.approx(hand["delta_vbe_v"], rel=0.2)


def test_v_re_against_the_hand_calculation(dc):
    _, figures = dc
    hand = hand_calculation()
    replica = one(figures, "vb_v") - one(figures, "n2_v")
    assert replica == pytest.approx(hand["v_re_v"], rel=0.08)
    assert one(figures, "vre_v") == pytest.approx(hand["v_re_v"], rel=0.08)

    # the unit tail copies the replica: its V_RE over RE (126.6 ohm drawn) gives its current
    assert one(figures, "vre_v") == pytest.approx(replica, rel=0.05)
    assert one(figures, "unit_tail_ma") == pytest.approx(one(figures, "vre_v") / rsil(1, 16.8, 1.0) * 1e3, rel=0.04)


# DC bench: its own summaries

def test_dc_summaries_come_from_the_device_figures(dc):
    folder, figures = dc
    vce = [values[0] for name, values in figures.items() if name.endswith("_vce_v") and name != "vce_max_v"]
    base = [values[0] for name, values in figures.items() if name.endswith("_ib_ua") and name != "ib_min_ua"]
    assert len(vce) == 8 and len(base) == 8
    assert one(figures, "vce_max_v") == pytest.approx(max(vce), abs=1e-4)
    assert one(figures, "ib_min_ua") == pytest.approx(min(base), rel=1e-4)

    lines = (folder / "load.txt").read_text().split("\n")
    assert lines[0] == f"single = {one(figures, 'unit_tail_ma'):g}" or lines[0].startswith("single = ")
    assert sum(line.startswith("loaded = ") for line in lines) == 16
    status, output = measure("load", folder)
    assert status == 0, output
    assert "load_tails = 16" in output


def test_reference_with_no_start_up_path_stops_the_dc_bench(tmp_path):
    status, output, figures = run_bias_deck(tmp_path, "bias_tail_dc.sp", schematic=cut_feed(tmp_path))
    assert status != 0
    assert "Error:" in output
    assert "unit_tail_ma" not in figures


# start-up bench

@pytest.fixture(scope="module")
def start(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_start")
    status, output, _ = run_bias_deck(folder, "bias_tail_start.sp")
    assert status == 0, output[-2000:]
    return folder


def test_start_up_settles_at_the_dc_current(dc, start):
    _, figures = dc
    status, output = measure("start", start)
    assert status == 0, output
    settled = float(output.split("unit_tail_ma = ")[1].split()[0])
    assert settled == pytest.approx(one(figures, "unit_tail_ma"), rel=0.005)


def test_start_up_with_no_start_up_path_is_a_failed_measurement(tmp_path):
    status, output, _ = run_bias_deck(tmp_path, "bias_tail_start.sp", schematic=cut_feed(tmp_path))
    assert status == 0, output[-2000:]
    status, output = measure("start", tmp_path)
    assert status == 1
    assert output.startswith("Error:")
    assert "did not start" in output
    assert "unit_tail_ma" not in output


def test_start_up_still_ramping_at_the_end_is_a_failed_measurement(tmp_path):
    status, output, _ = run_bias_deck(tmp_path, "bias_tail_start.sp", change=[(".param vdd=4.0 ramp=100n", ".param vdd=4.0 ramp=900n")])
    assert status == 0, output[-2000:]
    status, output = measure("start", tmp_path)
    assert status == 1
    assert output.startswith("Error:")


# loop stability, with the loop broken at the follower's base

@pytest.mark.parametrize("rail", ["0.1p", "1p", "3p"])
def test_loop_has_45_degrees_of_margin(tmp_path, rail):
    unity, margin = loop_gain(tmp_path, rail, BIAS.read_text())
    assert margin >= 45
    assert unity < 3e9


def test_loop_without_the_miller_capacitance_rings(tmp_path):
    # the review's finding: without XQM1 to XQM4 the margin at a 1 pF rail is under 20 degrees
    text = "\n".join(line for line in BIAS.read_text().splitlines() if not line.startswith("XQM"))
    unity, margin = loop_gain(tmp_path, "1p", text)
    assert margin < 20
    assert unity > 5e9


def test_loop_probe_needs_the_follower(tmp_path):
    text = BIAS.read_text().replace("XQB kb c3 VB VEE", "XQB kb c3x VB VEE")
    with pytest.raises(MeasureError, match="found 0 follower lines"):
        loop_gain(tmp_path, "1p", text)
