"""Core-minutes of each bench by corner, from the run logs of one signoff run.

Every deck ends with ``rusage elapsed``, so each run log closes with ngspice's
own wall time from its start. signoff runs one deck a core, so that time is the
core's time on the run.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
# after the corner's name: the bench's operating point (vdd_1.62) and the sample, where they apply
REST = re.compile(r"^(?:_[a-z]+_[0-9.eE+-]+)*(?:_sample_[0-9]+)?$")


def run_seconds(log):
    """Last elapsed time that ngspice printed in one run log."""
    found = ELAPSED.findall(Path(log).read_text(errors="replace"))
    if not found:
        raise ValueError(f"{log}: no elapsed time")
    seconds = float(found[-1])
    if not seconds >= 0:
        raise ValueError(f"{log}: elapsed time {found[-1]}")
    return seconds


def corner_of(name, corners):
    """The corner whose runs a folder holds, by the longest corner name that it starts with."""
    for corner in sorted(corners, key=len, reverse=True):
        if name.startswith(corner) and REST.match(name[len(corner):]):
            return corner
    raise ValueError(f"{name}: not a run of the corners {', '.join(corners)}")


def bench_seconds(spec, corners):
    """Seconds and runs of each bench at each corner under a spec folder."""
    spec = Path(spec)
    benches = [path for path in sorted(spec.iterdir()) if path.is_dir()]
    if not benches:
        raise ValueError(f"{spec}: no bench folders")
    seconds = defaultdict(float)
    runs = defaultdict(int)
    for bench in benches:
        folders = [path for path in sorted(bench.iterdir()) if path.is_dir()]
        if not folders:
            raise ValueError(f"{bench}: no runs")
        for folder in folders:
            key = (bench.name, corner_of(folder.name, corners))
            seconds[key] += run_seconds(folder / "run.log")
            runs[key] += 1
    return seconds, runs


def table(spec, corners):
    seconds, runs = bench_seconds(spec, corners)
    benches = sorted({bench for bench, _ in seconds}, key=lambda name: -sum(
        value for (bench, _), value in seconds.items() if bench == name))
    lines = ["| Bench | Runs | " + " | ".join(corners) + " | Total |",
             "|---" * (len(corners) + 3) + "|"]
    for bench in benches:
        cells = []
        for corner in corners:
            value = seconds.get((bench, corner))
            cells.append("" if value is None else f"{value / 60:.2f}")
        count = sum(runs[(bench, corner)] for corner in corners)
        total = sum(seconds.get((bench, corner), 0.0) for corner in corners)
        lines.append(f"| {bench} | {count} | " + " | ".join(cells) + f" | {total / 60:.2f} |")
    grand = sum(seconds.values())
    lines.append("| total | " + str(sum(runs.values())) + " | " + " | ".join(
        f"{sum(v for (_, c), v in seconds.items() if c == corner) / 60:.2f}" for corner in corners)
        + f" | {grand / 60:.2f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m meas.bench_cpu SPEC_FOLDER CORNER...", file=sys.stderr)
        return 2
    try:
        print(table(argv[1], argv[2:]))
    except (OSError, ValueError) as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
