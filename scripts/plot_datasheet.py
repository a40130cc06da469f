"""Draws the datasheet's curves from the run folders of one `signoff run` on signoff/fagus.toml.

Usage: python3 scripts/plot_datasheet.py build/signoff/fagus doc

Every plot is drawn from the runs that the report holds, so the datasheet cites that run.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.butterfly import read_curves  # noqa: E402
from meas.srrv import find_flip, read_ramp  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
DPI = 100


class PlotError(Exception):
    pass


def figure_from_log(path, name):
    """The last `name = value` line of a run log."""
    if not path.exists():
        raise PlotError(f"{path}: no such log")
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text())
    if not found:
        raise PlotError(f"{path}: no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise PlotError(f"{path}: {name} is not a number: {found[-1]!r}") from None


def sample_folders(bench_folder, prefix):
    """Sample folders of one corner, in sample order."""
    folders = [folder for folder in bench_folder.glob(f"{prefix}_sample_*") if folder.is_dir()]
    if not folders:
        raise PlotError(f"{bench_folder}: no runs named {prefix}_sample_N")
    return sorted(folders, key=lambda folder: int(folder.name.rsplit("_", 1)[1]))


def offsets(spec, corner):
    """Offsets before and after compensation of every sample of sa_offset at one corner, mV."""
    folders = sample_folders(spec / "sa_offset", corner)
    raw = [figure_from_log(folder / "command.log", "raw_offset_mv") for folder in folders]
    stored = [figure_from_log(folder / "command.log", "offset_mv") for folder in folders]
    return np.array(raw), np.array(stored)


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def plot_butterfly(plt, spec, out):
    figure, axis = plt.subplots(figsize=(4, 4))
    for folder in sample_folders(spec / "cell_snm", "tt_vdd_1.62"):
        q_in, qb_out, q_out, qb_in = read_curves(folder / "butterfly.txt")
        axis.plot(q_in, qb_out, color="tab:blue", lw=0.5, alpha=0.5)
        axis.plot(q_out, qb_in, color="tab:red", lw=0.5, alpha=0.5)
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_title("Read butterfly, tt, 1.62 V, 40 seeds")
    axis.set_aspect("equal")
    save(plt, figure, out / "butterfly.png")


def plot_srrv(plt, spec, out):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for folder in sample_folders(spec / "cell_srrv", "tt_vdd_1.8")[:8]:
        supply, current, _, _ = read_ramp(folder / "srrv_slow.txt")
        line, = axis.plot(supply, current * 1e6, lw=0.7)
        flip = find_flip(supply, current)
        axis.axvline(flip, color=line.get_color(), lw=0.5, ls=":")
    axis.invert_xaxis()
    axis.set_xlabel("cell supply (V), falling in 0.1 ms")
    axis.set_ylabel("held bitline current (uA)")
    axis.set_title("Supply read retention ramp, tt, first 8 seeds")
    save(plt, figure, out / "srrv_ramp.png")


def plot_offsets(plt, spec, out):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3))
    for corner in CORNERS:
        raw, stored = offsets(spec, corner)
        axes[0].hist(raw, bins=np.linspace(-40, 40, 33), histtype="step", label=corner)
        axes[1].hist(stored, bins=np.linspace(-10, 10, 33), histtype="step", label=corner)
    axes[0].set_title("Before compensation")
    axes[1].set_title("After compensation")
    for axis in axes:
        axis.set_xlabel("offset at the data lines (mV)")
        axis.set_ylabel("seeds")
    axes[1].legend(fontsize=7)
    save(plt, figure, out / "offset_histograms.png")


def plot_corners(plt, spec, out):
    access = [figure_from_log(spec / "macro_pattern" / corner / "post.log", "access_ns") for corner in CORNERS]
    energy = [figure_from_log(spec / "macro_pattern" / corner / "post.log", "energy_pj") for corner in CORNERS]
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8))
    axes[0].bar(CORNERS, access, color="tab:blue")
    axes[0].axhline(5, color="k", lw=0.8, ls="--")
    axes[0].set_ylabel("access time (ns)")
    axes[1].bar(CORNERS, energy, color="tab:orange")
    axes[1].set_ylabel("read energy (pJ per word)")
    for axis in axes:
        axis.tick_params(axis="x", labelrotation=30)
    save(plt, figure, out / "corners.png")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("report", type=Path, help="output folder of signoff run on fagus.toml")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    args = parser.parse_args(argv)
    spec = args.report / "spec"
    if not spec.is_dir():
        print(f"{spec}: no such folder", file=sys.stderr)
        return 1
    plt = pyplot()
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        for plot in (plot_butterfly, plot_srrv, plot_offsets, plot_corners):
            plot(plt, spec, args.out)
    except Exception as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
