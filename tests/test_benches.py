import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2"
LATCHES = ["ecl_latch_noef", "ecl_latch_ef"]
BIAS = ROOT / "cells" / "bias_tail" / "bias_tail.spice"
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.M)
VCC = 4.0


def run_text(folder, name, text):
    """Run one deck with the typical models at 27 C and collect its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / name).write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    figures = {}
    for figure, value in FIGURE.findall(output):
        try:
            figures.setdefault(figure, []).append(float(value))
        except ValueError:
            pass
    return done.returncode, output, figures


def spice_lines():
    """What signoff's [spice] section adds to every simulation."""
    with open(ROOT / "signoff" / "ecl.toml", "rb") as handle:
        spice = tomllib.load(handle)["spice"]
    lines = [f".include {ROOT / path}" for path in spice.get("include", [])]
    return "\n".join(lines + [f".option {spice['options']}"])


def schematic_of(cell):
    return ROOT / "cells" / cell / f"{cell}.spice"


def run_deck(folder, deck, schematic=None, change=(), bias=BIAS):
    """Run a bench as signoff would with the schematics, after text changes (old, new).

    The bench's own cell is named by the deck (ecl_latch_ef_dc.sp tests ecl_latch_ef), and
    schematic, when given, takes the place of that cell's schematic."""
    cell = deck.rsplit("_", 1)[0]
    title, text = (ROOT / "benches" / deck).read_text().split("\n", 1)
    text = text.replace(".include ../cells/bias_tail/bias_tail.spice", f".include {bias}")
    if cell != "bias_tail":
        own = f".include ../cells/{cell}/{cell}.spice"
        assert own in text, own
        text = text.replace(own, f".include {schematic or schematic_of(cell)}")
    text = f"{title}\n{spice_lines()}\n{text}"
    for old, new in change:
        assert old in text, old
        text = text.replace(old, new)
    return run_text(folder, deck, text)


def built_layout(folder, cell, cells=ROOT / "cells"):
    """Run a cell's macro from cells into folder and read the GDS that it writes."""
    gds = folder / f"{cell}.gds"
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"), TMPDIR=str(folder))
    done = subprocess.run(["klayout", "-zz", "-rd", f"out={gds}", "-r", str(cells / cell / f"{cell}.rb")],
                          cwd=folder, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0 and gds.is_file(), done.stdout + done.stderr
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def drawn(layout, number):
    """The merged shapes of a layer (datatype 0) over the whole cell."""
    return db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(number, 0))).merged()

def one(figures, name):
    assert len(figures.get(name, [])) == 1, f"{name}: {figures.get(name)}"
    return figures[name][0]


def rsil_pieces(cell, prefix):
    """Lengths and width in um of a cell's rsil pieces whose names are prefix plus a letter."""
    found = re.findall(rf"^X{prefix}[A-Z]? \S+ \S+ \S+ rsil w=(\S+)e-6 l=(\S+)e-6$",
                       schematic_of(cell).read_text(), re.M)
    assert found, prefix
    widths = {float(width) for width, _ in found}
    assert len(widths) == 1
    return [float(length) for _, length in found], widths.pop()


def faulty(tmp_path, old, new, cell="ecl_latch_noef"):
    text = schematic_of(cell).read_text()
    assert old in text
    path = tmp_path / "faulty.spice"
    path.write_text(text.replace(old, new))
    return path


def single_device(folder, collector_ma, vce):
    """Vbe and base current of one npn13G2 at a collector current and Vce, from a DC sweep of Vbe."""
    text = f"""one npn13G2 at a set collector current and Vce
.lib cornerHBT.lib hbt_typ
VBE b 0 0.9
VCE c 0 {vce}
XQ c b 0 0 npn13G2 Nx=1
.control
dc VBE 0.75 1.05 0.1m
let collector = -i(VCE)
let base = -i(VBE)
meas dc vbe when collector={collector_ma}m
meas dc ib find base when collector={collector_ma}m
.endc
.end
"""
    status, output, figures = run_text(folder, "one.sp", text)
    assert status == 0, output
    return one(figures, "vbe"), one(figures, "ib")


def rsil_drop(folder, pieces, current_ma, width=1.0):
    """Voltage across rsil pieces in series (lengths and width in um) at a current."""
    nodes = [f"n{index}" for index in range(len(pieces))] + ["0"]
    lines = [f"XR{index} {nodes[index]} {nodes[index + 1]} 0 rsil w={width}e-6 l={length}e-6"
             for index, length in enumerate(pieces)]
    text = "\n".join(["rsil drop at a set current", ".lib cornerRES.lib res_typ", f"IR 0 n0 {current_ma}m", *lines,
                      ".option rshunt=1e12", ".control", "op", 'echo "drop = $&v(n0)"', ".endc", ".end", ""])
    status, output, figures = run_text(folder, "rsil.sp", text)
    assert status == 0, output
    return one(figures, "drop")


@pytest.fixture(scope="module")
def dc(tmp_path_factory):
    status, output, figures = run_deck(tmp_path_factory.mktemp("dc"), "ecl_latch_noef_dc.sp")
    assert status == 0 and "Error" not in output, output[-2000:]
    return figures


@pytest.fixture(scope="module", params=LATCHES)
def tran(tmp_path_factory, request):
    folder = tmp_path_factory.mktemp("tran")
    dump = "tran 0.2p 400p\nwrdata waves.txt v(q) v(qn) v(clk) v(clkn)\n"
    status, output, figures = run_deck(folder, f"{request.param}_tran.sp", change=[("tran 0.2p 400p\n", dump)])
    assert status == 0 and "Error" not in output, output[-2000:]
    return folder, figures


# DC bench: its own figures

def check_summary(dc, devices, carrying_count):
    """The DC bench's greatest Vce and least base current against its own device table."""
    vce = {name: values[0] for name, values in dc.items() if name.endswith("_vce_v") and name != "vce_max_v"}
    assert len(vce) == devices
    assert one(dc, "vce_max_v") == pytest.approx(max(vce.values()), abs=1e-4)

    carrying = [one(dc, name[:-len("vce_v")] + "ib_ua") for name in vce
                if abs(one(dc, name[:-len("vce_v")] + "ic_ma")) >= 0.01]
    assert len(carrying) == carrying_count
    assert one(dc, "ib_min_ua") == pytest.approx(min(carrying), rel=1e-4)
    assert len(dc["swing_v"]) == 4


def test_dc_summary_figures_come_from_the_device_table(dc):
    check_summary(dc, 42, 18)


# DC bench against hand calculations and single-device runs at typ and 27 C

def check_swing_and_tail(dc):
    """Tail current and swing of a unit tail: V_RE of 0.25 V over RE of 125 ohm, and RL / RE = 1.2."""
    assert one(dc, "tail_ma") == pytest.approx(2.0, rel=0.05)
    for swing in dc["swing_v"]:
        assert swing == pytest.approx(0.30, rel=0.05)


def test_dc_swing_and_tail_against_the_hand_calculation(dc):
    check_swing_and_tail(dc)


def test_off_data_device_vce_is_the_vbe_of_its_on_partner(dc, tmp_path):
    # With D high, QD2's collector sits at VCC and its emitter a Vbe below D.
    vbe, _ = single_device(tmp_path, one(dc, "track1_qd1_ic_ma"), one(dc, "track1_qd1_vce_v"))
    assert vbe == pytest.approx(0.93, abs=0.02)
    assert one(dc, "track1_qd2_vce_v") == pytest.approx(vbe, abs=0.003)


def test_tail_vce_against_the_hand_calculation(dc, tmp_path):
    tail_ma = one(dc, "track1_qt_ic_ma")
    emitter_ma = tail_ma + one(dc, "track1_qt_ib_ua") / 1000
    follower_ma = 1.8 + one(dc, "track1_qc1_ib_ua") / 1000
    vbe_follower, _ = single_device(tmp_path / "follower", follower_ma, 0.9)
    vbe_clock, _ = single_device(tmp_path / "clock", one(dc, "track1_qc1_ic_ma"), one(dc, "track1_qc1_vce_v"))
    drop_rc = rsil_drop(tmp_path / "rc", [18.6, 25.6, 11.8], tail_ma)
    v_re = rsil_drop(tmp_path / "re", [16.8], emitter_ma)

    expected = VCC - vbe_follower - vbe_clock - drop_rc - v_re
    assert expected == pytest.approx(1.08, abs=0.05)
    assert one(dc, "track1_qt_vce_v") == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("device", ["qt", "qc1", "qd1"])
def test_on_device_base_current_is_ic_over_beta(dc, tmp_path, device):
    collector_ma = one(dc, f"track1_{device}_ic_ma")
    _, base = single_device(tmp_path, collector_ma, one(dc, f"track1_{device}_vce_v"))
    assert one(dc, f"track1_{device}_ib_ua") == pytest.approx(base * 1e6, rel=0.01)


# DC bench: states that must stop it

def stops(status, output, figures, message):
    assert status != 0
    assert message in output
    for figure in ("vce_max_v", "ib_min_ua", "swing_v", "tail_ma", "track1_qt_vce_v"):
        assert figure not in figures


@pytest.mark.parametrize("cell", LATCHES)
@pytest.mark.parametrize("old, new, message", [
    ("XQH2 Q QN EH", "XQH2 QN Q EH", "Error: hold0d1 ends with Q - QN"),
    ("XQH1 QN Q EH", "XQH1 Q QN EH", "Error: hold1d1 ends with Q - QN"),
    ("XQH1 QN Q EH", "XQH1 QN QN EH", "Error:"),
    ("XQT TC VB TE", "XQT TC VEE TE", "Error: track1 has 0 devices carrying 10 uA or more at stack level 2"),
], ids=["hold_stores_only_one", "hold_stores_only_zero", "hold_as_followers", "dead_tail"])
def test_broken_latch_stops_the_dc_bench(tmp_path, cell, old, new, message):
    broken = faulty(tmp_path, old, new, cell)
    stops(*run_deck(tmp_path, f"{cell}_dc.sp", broken), message)


@pytest.mark.parametrize("cell", LATCHES)
def test_track_state_that_does_not_move_stops_the_dc_bench(tmp_path, cell):
    # D held low in track1, so Q stays at its preset low value
    change = [("compose dlist values 1 0 1 0 1 0", "compose dlist values 0 0 1 0 1 0")]
    stops(*run_deck(tmp_path, f"{cell}_dc.sp", change=change), "Error: track1 ends with Q - QN")


@pytest.mark.parametrize("cell", LATCHES)
def test_failed_transient_stops_the_dc_bench(tmp_path, cell):
    # a second source across VCC leaves no operating point
    change = [("VEE vee 0 0\n", "VEE vee 0 0\nVCC2 vcc 0 4.5\n")]
    stops(*run_deck(tmp_path, f"{cell}_dc.sp", change=change), "Error: the transient of track1 failed")


@pytest.mark.parametrize("cell", LATCHES)
def test_dc_bench_without_the_cell_fails(tmp_path, cell):
    status, output, figures = run_deck(tmp_path, f"{cell}_dc.sp", tmp_path / "absent.spice")
    assert "vce_max_v" not in figures
    assert status != 0 or re.search(r"(?i)error", output)


# transient bench

def crossing(time, wave, level, start, rising):
    """First time after start at which wave crosses level in the given sense, linearly interpolated."""
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = wave[index - 1] - level, wave[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            return time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
    raise AssertionError(f"no crossing of {level} after {start}")


def test_skew_against_a_second_measurement(tran):
    # each output's own 50% point, taken from the clock's differential crossing
    folder, figures = tran
    columns = list(zip(*(map(float, line.split()) for line in (folder / "waves.txt").read_text().splitlines())))
    time, q, qn, clk, clkn = columns[0], columns[1], columns[3], columns[5], columns[7]
    window = [index for index, moment in enumerate(time) if 240e-12 <= moment <= 340e-12]
    q_mid = (max(q[i] for i in window) + min(q[i] for i in window)) / 2
    qn_mid = (max(qn[i] for i in window) + min(qn[i] for i in window)) / 2
    clock = [a - b for a, b in zip(clk, clkn)]

    skews = {}
    for edge, (start, q_rising) in {"rise": (240e-12, True), "fall": (290e-12, False)}.items():
        clock_edge = crossing(time, clock, 0.0, start, True)
        q_delay = crossing(time, q, q_mid, start, q_rising) - clock_edge
        qn_delay = crossing(time, qn, qn_mid, start, not q_rising) - clock_edge
        assert 0 < q_delay < 25e-12 and 0 < qn_delay < 25e-12
        skews[edge] = (q_delay - qn_delay) * 1e12

    assert one(figures, "skew_rise_ps") == pytest.approx(skews["rise"], abs=0.1)
    assert one(figures, "skew_fall_ps") == pytest.approx(skews["fall"], abs=0.1)


def test_skew_is_the_signed_edge_of_larger_magnitude(tran):
    _, figures = tran
    rise, fall = one(figures, "skew_rise_ps"), one(figures, "skew_fall_ps")
    assert one(figures, "skew_ps") == (rise if abs(rise) >= abs(fall) else fall)


@pytest.mark.parametrize("cell", LATCHES)
@pytest.mark.parametrize("rise, fall, expected", [(-1.5, 0.5, -1.5), (0.5, -1.5, -1.5), (1.25, -0.75, 1.25),
                                                  (-0.75, 1.25, 1.25)])
def test_skew_pick_in_both_orders(tmp_path, cell, rise, fall, expected):
    change = [("let skew_rise = (qrise - qnfall) * 1e12", f"let skew_rise = {rise}"),
              ("let skew_fall = (qfall - qnrise) * 1e12", f"let skew_fall = {fall}")]
    status, output, figures = run_deck(tmp_path, f"{cell}_tran.sp", change=change)
    assert status == 0
    assert one(figures, "skew_ps") == expected


@pytest.mark.parametrize("change, message", [
    ([("v(qn)=mid rise=1", "v(qn)=5 rise=1")], "Error: no crossing of the mid level for edge 3"),
    ([("CWQ q vee 10f", "CWQ q vee 120f"), ("CWQN qn vee 10f", "CWQN qn vee 120f")], "Error: Q swings only"),
    ([("CWQ q vee 10f", "CWQ q vee 300f"), ("CWQN qn vee 10f", "CWQN qn vee 300f")], "Error: Q - QN is"),
], ids=["missing_edge", "short_swing", "slow_output"])
@pytest.mark.parametrize("cell", LATCHES)
def test_failed_measurement_stops_the_skew_bench(tmp_path, cell, change, message):
    status, output, figures = run_deck(tmp_path, f"{cell}_tran.sp", change=change)
    assert status != 0 and message in output
    assert not {"skew_ps", "skew_rise_ps", "skew_fall_ps"} & set(figures)


@pytest.mark.parametrize("cell, old, new", [
    ("ecl_latch_noef", "XQC2 EH CLKN CT", "XQC2 EH CLKN QN"),
    ("ecl_latch_noef", "XQH1 QN Q EH", "XQH1 Q QN EH"),
    ("ecl_latch_ef", "XQC2 EH KN2 CT", "XQC2 EH KN2 QN"),
    ("ecl_latch_ef", "XQH1 QN Q EH", "XQH1 Q QN EH"),
], ids=["noef_clock_emitter_on_qn", "noef_hold_collector_base_swapped", "ef_clock_emitter_on_qn",
        "ef_hold_collector_base_swapped"])
def test_latch_that_loses_its_hold_stops_the_skew_bench(tmp_path, cell, old, new):
    status, output, figures = run_deck(tmp_path, f"{cell}_tran.sp", faulty(tmp_path, old, new, cell))
    assert status != 0 and "where Q must be" in output
    assert "skew_ps" not in figures
