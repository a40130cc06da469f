"""Types out the stimulus and the operation list of the macro_pattern testbench.

Writes benches/macro_pattern_host.txt (the host pins as d_source events),
benches/macro_pattern_stim.spice (the source that plays them and the time
points that the co-simulation needs) and benches/macro_pattern_ops.csv (one
line per request, with its sampling edge). With --words N it writes the same
march on the first N words of the serpentine order alone into OUT_DIR, for
tolerance and run-time studies.

Usage: python3 scripts/gen_pattern.py [--words N] [OUT_DIR]
"""

import argparse
import csv
from pathlib import Path

PERIOD_NS = 2.0
FIRST_EDGE_NS = 1.0
RESET_RELEASE_NS = 4.0
# The first edge that sees RST_N high is edge 2 (5 ns). Counting that one as
# the first, the sequencer samples its first request at edge 3 + 4 * 6 of the
# count, after its reset synchroniser and six wake frames.
RESET_EDGE = 2
WAKE_FRAMES = 6
FIRST_SAMPLE_EDGE = RESET_EDGE + (3 + 4 * WAKE_FRAMES) - 1
FRAME_EDGES = 4
# the host sets up a request this long before its edge and holds it this long after
SETUP_NS = 1.5
HOLD_NS = 0.5
# the sequencer's outputs follow each rising edge by this much (its d_cosim wrapper)
CLOCK_TO_OUT_NS = 1.4
OUTPUT_LEAD_NS = 0.005

ROWS = 16
WORDS_PER_ROW = 4
BITS = 4

# d_source columns, in the order of the wrapper's input vector
HOST_PINS = ["clk", "rst_n", "slp", "cen_n", "wen_n"] + [f"a{i}" for i in range(5, -1, -1)] + [f"d{i}" for i in range(3, -1, -1)]


def checkerboard_word(row, word):
    bit = (row + word) % 2
    return (1 << BITS) - 1 if bit else 0


def serpentine():
    for row in range(ROWS):
        words = range(WORDS_PER_ROW) if row % 2 == 0 else reversed(range(WORDS_PER_ROW))
        for word in words:
            yield row, word


def address(row, word):
    return row * WORDS_PER_ROW + word


def operations(words=None):
    """March order: write the checkerboard up, read it and write the inverse up,
    read the inverse down, then one word per data bit to catch crossed bits.
    A short march on the first words leaves out the data-bit words."""
    ops = []
    up = list(serpentine())
    if words is not None:
        up = up[:words]
    for row, word in up:
        ops.append(("write", address(row, word), checkerboard_word(row, word), "march"))
    for row, word in up:
        data = checkerboard_word(row, word)
        ops.append(("read", address(row, word), data, "march"))
        ops.append(("write", address(row, word), data ^ 0xF, "march"))
    for row, word in reversed(up):
        ops.append(("read", address(row, word), checkerboard_word(row, word) ^ 0xF, "march"))
    if words is not None:
        return ops

    # one bit set per word, on four rows and all four columns of a slice
    walking = [(address(0, 0), 0b0001), (address(5, 1), 0b0010), (address(10, 2), 0b0100), (address(15, 3), 0b1000)]
    for addr, data in walking:
        ops.append(("write", addr, data, "bits"))
    for addr, data in walking:
        ops.append(("read", addr, data, "bits"))
    return ops


def edge_time(edge):
    return FIRST_EDGE_NS + edge * PERIOD_NS


class Host:
    """Pin levels of the host as a list of timed changes, kept in picoseconds."""

    def __init__(self, levels):
        self.levels = dict(levels)
        self.changes = {}

    def set(self, time_ns, pin, level):
        self.changes.setdefault(round(time_ns * 1000), {})[pin] = level

    def lines(self):
        state = dict(self.levels)
        rows = ["0.000000000e+00 " + " ".join(f"{state[pin]}s" for pin in HOST_PINS)]
        for time_ps in sorted(self.changes):
            state.update(self.changes[time_ps])
            rows.append(f"{time_ps * 1e-12:.9e} " + " ".join(f"{state[pin]}s" for pin in HOST_PINS))
        return rows


def main(out_dir, words=None):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    ops = operations(words)
    host = Host([("clk", 0), ("rst_n", 0), ("slp", 0), ("cen_n", 1), ("wen_n", 1)]
                + [(f"a{i}", 0) for i in range(6)] + [(f"d{i}", 0) for i in range(4)])
    host.set(RESET_RELEASE_NS, "rst_n", 1)

    rows = []
    for index, (kind, addr, data, group) in enumerate(ops):
        sample = edge_time(FIRST_SAMPLE_EDGE + index * FRAME_EDGES)
        start = sample - SETUP_NS
        host.set(start, "cen_n", 0)
        host.set(start, "wen_n", 0 if kind == "write" else 1)
        for i in range(6):
            host.set(start, f"a{i}", (addr >> i) & 1)
        if kind == "write":
            for i in range(4):
                host.set(start, f"d{i}", (data >> i) & 1)
        host.set(sample + HOLD_NS, "cen_n", 1)
        rows.append((index, kind, addr, data, group, f"{sample:.3f}"))

    stop = edge_time(FIRST_SAMPLE_EDGE + len(ops) * FRAME_EDGES) + 1.0
    edges = []
    time_ns = FIRST_EDGE_NS
    while time_ns < stop:
        host.set(time_ns, "clk", 1)
        host.set(time_ns + PERIOD_NS / 2, "clk", 0)
        edges.append(time_ns)
        time_ns += PERIOD_NS

    header = ["* generated by scripts/gen_pattern.py, do not edit",
              "* time (s) then " + " ".join(HOST_PINS)]
    host_file = out_dir / "macro_pattern_host.txt"
    host_file.write_text("\n".join(header + host.lines()) + "\n")

    ticks = [f"{edge + CLOCK_TO_OUT_NS - OUTPUT_LEAD_NS:.3f}n 0" for edge in edges if edge + CLOCK_TO_OUT_NS < stop]
    lines = ["* generated by scripts/gen_pattern.py, do not edit",
             f".csparam stop_time={stop * 1e-9:.4e}",
             f".model host_pins d_source(input_file=\"$ROOT/{host_file.as_posix()}\")",
             "ahost [" + " ".join(f"{pin}_d" for pin in HOST_PINS) + "] host_pins",
             "* A time point 5 ps ahead of every sequencer output keeps the step that",
             "* meets it short. d_cosim cannot take back a step that the analog side",
             "* later rejects, and reports a time reversal.",
             "vtick tick 0 pwl(0 0"]
    lines += ["+ " + " ".join(ticks[start:start + 10]) for start in range(0, len(ticks), 10)]
    lines[-1] += ")"
    (out_dir / "macro_pattern_stim.spice").write_text("\n".join(lines) + "\n")

    with open(out_dir / "macro_pattern_ops.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# generated by scripts/gen_pattern.py, do not edit"])
        writer.writerow(["index", "kind", "address", "data", "group", "sample_ns"])
        writer.writerows(rows)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="macro_pattern stimulus")
    parser.add_argument("out_dir", nargs="?", default="benches")
    parser.add_argument("--words", type=int, choices=range(1, ROWS * WORDS_PER_ROW + 1), metavar="N")
    args = parser.parse_args()
    main(args.out_dir, args.words)
