"""Retention of the nominal cell on the slow ramp, with one threshold offset at a time.

Usage: python3 scripts/retention_study.py CORNER [CORNER ...]

Every corner is run at 1.8 V, the supply of the retention rows.
The deck is benches/cell_srrv.sp with the cell under test replaced by a copy
that has a source in series with each gate, run by signoff sim with mismatch off.
Each offset is the device's own one-sigma threshold mismatch from the kit. Two
more runs tie blb to the cell supply and cut the precharge cell off blb. The
figure and blb's height above the cell supply at the flip are printed per run.
"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import srrv  # noqa: E402

STUDY = Path("build/retention_study")
SIGMA_V = {"pd": 0.0204, "pg": 0.0096, "pu": 0.0090}
DEVICES = ("pd0", "pd1", "pu0", "pu1", "pg0", "pg1")

# each gate source makes its device weaker by its value
OFFSET_CELL = """
.subckt bitcell_offset bl blb wl vdd vss
vpd0 qb gpd0 {dpd0}
vpd1 q gpd1 {dpd1}
vpu0 gpu0 qb {dpu0}
vpu1 gpu1 q {dpu1}
vpg0 wl gpg0 {dpg0}
vpg1 wl gpg1 {dpg1}
xpd0 q gpd0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd1 qb gpd1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu0 q gpu0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu1 qb gpu1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg0 bl gpg0 q vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg1 blb gpg1 qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bitcell_offset
"""


def runs():
    yield "nominal", {}
    for device in DEVICES:
        sigma = SIGMA_V[device[:2]]
        yield f"{device}_weaker", {f"d{device}": sigma}
        yield f"{device}_stronger", {f"d{device}": -sigma}
    yield "blb_follows", {"rfollow": 100}
    yield "no_precharge", {"rprecharge": 1e15}


def deck():
    source = (ROOT / "benches/cell_srrv.sp").read_text()
    text = source.replace("xdut bl blb wl vcell 0 bitcell", "xdut bl blb wl vcell 0 bitcell_offset")
    text = text.replace("xprecharge bl blb pre_n vdd precharge",
                        "xprecharge bl blb_precharge pre_n vdd precharge\n"
                        "rprecharge blb_precharge blb {rprecharge}\nrfollow vcell blb {rfollow}")
    if text.count("bitcell_offset") != 1 or "rfollow" not in text:
        raise SystemExit("retention_study: the bench no longer has the lines this study replaces")
    names = sorted({name for _, values in runs() for name in values} | {f"d{d}" for d in DEVICES})
    defaults = {name: 0 for name in names} | {"rfollow": 1e15, "rprecharge": 1e-3}
    params = ".param " + " ".join(f"{name}={value}" for name, value in defaults.items())

    control = ["set num_threads=1"]
    for name, values in runs():
        changes = defaults | values
        control += [f"alterparam {key}={value}" for key, value in changes.items()]
        control += ["reset", "tran 50n 105u 0 50n", "let ibl = (v(hold) - v(bl)) / 100",
                    f"wrdata {name}.txt v(vcell) ibl v(xdut.q) v(xdut.qb) v(blb)"]
    text = re.sub(r"\.control.*?\.endc", ".control\n" + "\n".join(control) + "\n.endc", text, flags=re.S)
    return text.replace(".param tfall=100u", params + "\n.param tfall=100u") + OFFSET_CELL


def config():
    head = (ROOT / "signoff/fagus.toml").read_text().split("[[bench]]")[0]
    return head + f'\n[[bench]]\nname = "retention_study"\ndeck = "{(STUDY / "retention_study.sp").as_posix()}"\n'


def measure(path):
    data = np.loadtxt(path)
    supply, current, blb = data[:, 1], data[:, 3], data[:, 9]
    flip = srrv.find_flip(supply, current)
    near = int(np.argmin(np.abs(supply - (flip + 0.005))))
    return supply.max() - flip, blb[near] - supply[near]


def main(corners):
    if not corners:
        print(__doc__, file=sys.stderr)
        return 2
    STUDY.mkdir(parents=True, exist_ok=True)
    (STUDY / "retention_study.sp").write_text(deck())
    (STUDY / "study.toml").write_text(config())
    for corner in corners:
        subprocess.run(["signoff", "sim", (STUDY / "study.toml").as_posix(), "retention_study",
                        "--corner", corner, "--samples", "0", "--at", "vdd=1.8"], check=True, stdout=subprocess.DEVNULL)
        folders = list(Path("build/signoff").glob(f"study.sim.retention_study/spec/retention_study/{corner}*"))
        if len(folders) != 1:
            raise SystemExit(f"retention_study: {len(folders)} run folders for {corner}")
        nominal = None
        for name, _ in runs():
            figure, lift = measure(folders[0] / f"{name}.txt")
            nominal = figure if nominal is None else nominal
            print(f"{corner} {name}: srrv_slow_v = {figure:.4f} ({1e3 * (figure - nominal):+.1f} mV),"
                  f" blb above the supply at the flip {lift:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
