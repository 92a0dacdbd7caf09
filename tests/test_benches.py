import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2"
SCHEMATIC = ROOT / "cells" / "ecl_latch_noef" / "ecl_latch_noef.spice"
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.M)



def run_deck(tmp_path, deck, schematic=SCHEMATIC):
    """Run a bench by hand at 27 C on the typical models, as signoff would with the schematic."""
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    text = (ROOT / "benches" / deck).read_text().replace("../cells/ecl_latch_noef/ecl_latch_noef.spice", str(schematic))
    text = text.replace(f".include {schematic}", f".include {schematic}\n.include {ROOT / 'benches' / 'vb_stand_in.sp'}")
    (tmp_path / deck).write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    done = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, env=environment, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    figures = {}
    for name, value in FIGURE.findall(output):
        try:
            figures.setdefault(name, []).append(float(value))
        except ValueError:
            pass
    return done.returncode, output, figures


def one(figures, name):
    assert len(figures.get(name, [])) == 1, f"{name}: {figures.get(name)}"
    return figures[name][0]


def test_dc_figures_agree_with_the_device_table_and_the_hand_calculation(tmp_path):
    status, output, figures = run_deck(tmp_path, "ecl_latch_noef_dc.sp")
    assert status == 0 and "Error" not in output

    vce = {name: values[0] for name, values in figures.items() if name.endswith("_vce_v")}
    assert len(vce) == 28
    assert one(figures, "vce_max_v") == pytest.approx(max(vce.values()), abs=1e-4)

    carrying = [one(figures, name[:-len("vce_v")] + "ib_ua") for name in vce
                if one(figures, name[:-len("vce_v")] + "ic_ma") >= 0.01]
    assert one(figures, "ib_min_ua") == pytest.approx(min(carrying), rel=1e-4)

    # hand calculation: V_RE of 0.25 V over RE of 125 ohm, and RL / RE = 1.2
    assert one(figures, "tail_ma") == pytest.approx(2.0, rel=0.05)
    for swing in figures["swing_v"]:
        assert swing == pytest.approx(0.30, rel=0.05)


def test_dc_bench_reports_a_lost_hold_state(tmp_path):
    # The hold pair wired as a follower pair keeps no state, so the bench must stop.
    broken = tmp_path / "broken.spice"
    text = SCHEMATIC.read_text()
    text = text.replace("XQH1 QN Q EH", "XQH1 QN QN EH").replace("XQH2 Q QN EH", "XQH2 Q Q EH")
    broken.write_text(text)
    status, output, figures = run_deck(tmp_path, "ecl_latch_noef_dc.sp", broken)
    assert "Error: the hold state" in output


def test_dc_bench_without_the_cell_fails(tmp_path):
    status, output, figures = run_deck(tmp_path, "ecl_latch_noef_dc.sp", tmp_path / "absent.spice")
    assert "vce_max_v" not in figures
    assert status != 0 or re.search(r"(?i)error", output)


def test_skew_is_the_larger_edge_difference(tmp_path):
    status, output, figures = run_deck(tmp_path, "ecl_latch_noef_tran.sp")
    assert status == 0
    rise = abs(one(figures, "qrise") - one(figures, "qnfall")) * 1e12
    fall = abs(one(figures, "qfall") - one(figures, "qnrise")) * 1e12
    assert one(figures, "skew_ps") == pytest.approx(max(rise, fall), abs=1e-3)

    # the edges pair up within a quarter period of 50 ps
    assert 0 < rise < 12.5 and 0 < fall < 12.5
