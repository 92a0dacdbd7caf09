"""Loop gain of bias_tail, broken at the follower's base, at typ and 27 C.

Usage: python3 benches/probes/bias_tail_loop.py NETLIST [RAIL_PF ...]
NETLIST is the schematic or the netlist that `signoff extract` writes.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ithaca.measure import MeasureError, phase_margin, read_wrdata  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "ihp-sg13g2"

# The loop closes at DC through a large inductor and takes its ac drive through a large capacitor
FOLLOWER = re.compile(r"^(XQB\s+kb\s+)c3(\s+VB\s+VEE\s+npn13g2\s+nx=1)\s*$", re.I | re.M)
BREAK = ("LBREAK c3 follower 1e3\nCINJECT inject follower 1e3\nVINJECT inject VEE dc 0 ac 1\n"
         r"\1follower\2")

DECK = """bias_tail loop gain
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.option rshunt=1e12
.include {netlist}
VCC vcc 0 4.0
Xdut vcc 0 vb bias_tail
XQT tc vb te 0 npn13G2 Nx=1
XRE te 0 0 rsil w=1e-6 l=16.8e-6
VCT tc 0 1.3
CRAIL vb 0 {rail}
.control
ac dec 50 1e5 1e12
let ratio = -v(xdut.c3) / v(xdut.follower)
let re_t = real(ratio)
let im_t = imag(ratio)
set wr_singlescale
set wr_vecnames
wrdata loop.txt re_t im_t
.endc
.end
"""


def open_loop(text):
    opened, count = FOLLOWER.subn(BREAK, text)
    if count != 1:
        raise MeasureError(f"found {count} follower lines (XQB kb c3 VB VEE npn13G2 Nx=1), expected 1")
    return opened


def loop_gain(folder, rail, text):
    """Unity-gain frequency and phase margin with a rail capacitance such as '1p'."""
    folder = Path(folder)
    (folder / "open.spice").write_text(open_loop(text))
    (folder / "loop.sp").write_text(DECK.format(netlist=folder / "open.spice", rail=rail))
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"), stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}: {(done.stdout + done.stderr)[-500:]}")
    data = read_wrdata(folder / "loop.txt", ("frequency", "re_t", "im_t"), 100)
    return phase_margin(data["frequency"], data["re_t"], data["im_t"])


def main(argv):
    if not argv:
        print(__doc__.strip())
        return 2
    text = Path(argv[0]).read_text()
    for rail in argv[1:] or ["0.1", "1", "3", "10"]:
        with tempfile.TemporaryDirectory() as folder:
            try:
                unity, margin = loop_gain(folder, f"{rail}p", text)
            except MeasureError as error:
                print(f"Error: {error}")
                return 1
        print(f"rail {rail} pF: unity at {unity / 1e9:.2f} GHz, phase margin {margin:.1f} degrees")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
