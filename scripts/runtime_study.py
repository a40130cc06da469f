"""Runs macro_pattern's short march with the deck's options and at ngspice's default tolerances.

Usage: python3 scripts/runtime_study.py [--corner C] [--words N]

Both decks are copies of benches/macro_pattern.sp under build/study/, with the
stimulus of the first N words of the march; the reference copy has its option
lines replaced. Each run's figures and ngspice's own counts are printed side by
side, so that a change of options can be held to the reference.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STUDY = Path("build/study")
REFERENCE_OPTIONS = ["set xtrtol=7", "tran 100p $&stop_time"]
COUNTS = {
    "accepted": r"Accepted timepoints\s*=\s*(\d+)",
    "rejected": r"Rejected timepoints\s*=\s*(\d+)",
    "iterations": r"Transient iterations\s*=\s*(\d+)",
    "cpu_s": r"Transient analysis time\s*=\s*([-+.\deE]+)",
}


def deck(source, stimulus, reference):
    text = source.replace("benches/macro_pattern_stim.spice", stimulus.as_posix())
    if reference:
        lines = []
        for line in text.splitlines():
            if line.startswith(("set xtrtol", "option ", ".option")):
                continue
            if line.startswith("tran "):
                lines.extend(REFERENCE_OPTIONS)
                continue
            lines.append(line)
        text = "\n".join(lines) + "\n"
    if text == source:
        raise SystemExit("runtime_study: the deck has no stimulus include to replace")
    return text


def config(ops):
    post = f"python3 -m meas.macro $SIGNOFF_DIR {ops.as_posix()}"
    source = (ROOT / "signoff/fagus.toml").read_text()
    head = source.split("[[bench]]")[0]
    benches = "".join(
        f'\n[[bench]]\nname = "{name}"\ndeck = "{(STUDY / name).as_posix()}.sp"\npost = "{post}"\nminutes = 100\n'
        for name in ("reference", "chosen"))
    return head + benches


def counts(log):
    text = log.read_text()
    found = {}
    for name, pattern in COUNTS.items():
        match = re.findall(pattern, text)
        if len(match) != 1:
            raise SystemExit(f"runtime_study: {log}: {len(match)} lines for {name}")
        found[name] = float(match[0])
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--words", type=int, default=5)
    args = parser.parse_args()

    short = STUDY / "short"
    subprocess.run([sys.executable, "scripts/gen_pattern.py", "--words", str(args.words), short.as_posix()],
                   cwd=ROOT, check=True)
    source = (ROOT / "benches/macro_pattern.sp").read_text()
    for name in ("reference", "chosen"):
        (ROOT / STUDY / f"{name}.sp").write_text(deck(source, short / "macro_pattern_stim.spice", name == "reference"))
    (ROOT / STUDY / "study.toml").write_text(config(short / "macro_pattern_ops.csv"))

    results = {}
    for name in ("reference", "chosen"):
        run = subprocess.run(["signoff", "sim", (STUDY / "study.toml").as_posix(), name, "--corner", args.corner],
                             cwd=ROOT, capture_output=True, text=True)
        folder = ROOT / "build/signoff" / f"study.sim.{name}" / "spec" / name / args.corner
        figures = dict(re.findall(r"^(\w+) = ([-+.\deE]+)$", (folder / "post.log").read_text(), re.M)) \
            if (folder / "post.log").is_file() else {}
        if run.returncode or "energy_pj" not in figures:
            sys.stdout.write(run.stdout + run.stderr)
            raise SystemExit(f"runtime_study: the {name} run gave no figures")
        results[name] = {**{key: float(value) for key, value in figures.items()}, **counts(folder / "run.log")}

    names = ["bits_correct", "access_ns", "energy_pj", "cpu_s", "accepted", "rejected", "iterations"]
    print(f"{'':12}" + "".join(f"{name:>14}" for name in names))
    for run, figures in results.items():
        print(f"{run:12}" + "".join(f"{figures[name]:>14.6g}" for name in names))
    reference, chosen = results["reference"], results["chosen"]
    for name in ("access_ns", "energy_pj"):
        print(f"{name} differs by {100 * (chosen[name] / reference[name] - 1):+.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
