"""Runs benches/sa_offset.sp at one corner and sample, with that corner's read word line.

signoff gives a deck no corner name, so this command writes the deck with the corner's row of
benches/read_window.csv in place of the typical word line, under the corner's models and seed.
"""

import csv
import os
import subprocess
import sys
from pathlib import Path

DECK = Path("benches/sa_offset.sp")
TABLE = Path("benches/read_window.csv")
FIELDS = {"wl_r10": "rise_10", "wl_r50": "rise_50", "wl_r90": "rise_90",
          "wl_f90": "fall_90", "wl_f50": "fall_50", "wl_f10": "fall_10"}
WINDOW_LINE = ".param wl_r10="
FAILED = "a measurement failed or a trim search did not bracket the flip"


def window(table, corner):
    rows = [row for row in csv.DictReader(line for line in table.splitlines() if not line.startswith("#"))
            if row.get("corner") == corner]
    if len(rows) != 1:
        raise ValueError(f"{len(rows)} rows for corner {corner!r} in the read window table")
    times = {}
    for param, column in FIELDS.items():
        try:
            times[param] = float(rows[0][column])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"corner {corner}: no number in column {column}") from None
    order = [times[param] for param in FIELDS]
    if order != sorted(order) or order[0] >= 0:
        raise ValueError(f"corner {corner}: word line not open before sense enable: {times}")
    return times


def deck(template, header, netlist, times):
    lines = template.splitlines()
    marked = [index for index, line in enumerate(lines) if line.startswith(WINDOW_LINE)]
    if len(marked) != 1:
        raise ValueError("the deck must hold exactly one word-line .param line")
    lines[marked[0]] = ".param " + " ".join(f"{param}={value:g}p" for param, value in times.items())
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]) + "\n"


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = deck(DECK.read_text(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                window(TABLE.read_text(), corner))
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    print(done.stdout)
    if done.returncode or FAILED in done.stdout or "offset_mv =" not in done.stdout:
        sys.exit(f"sa_offset at {corner}: ngspice failed or printed no offset; see {folder}/run.log")


if __name__ == "__main__":
    main()
