"""Runs sa_offset's trim search on the whole sense slice at one corner and sample.

The stimulus, read cell and compensated search are those of benches/sa_offset.sp. Its amplifier and
column model are replaced by benches/slice_offset_dut.spice, which holds the slice that signoff
hands over (extracted where the slice is drawn), and the search before compensation is left out.
The nominal run also searches the schematic slice with its estimated wire loads, so that both
nominal offsets are printed side by side.

The drawn slice's latch takes longer than the schematic's to resolve a split near its trip point
(about 1 ns after sense enable at fs_hot), so both searches read q 1.9 ns after sense enable, where
sa_offset reads it after 0.9 ns. The access time row judges how fast a read resolves.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import sa_offset  # noqa: E402

DUT = Path("benches/slice_offset_dut.spice")
SCHEMATIC = [Path("cells") / f"{name}.spice" for name in ("sense_slice", "precharge", "column_mux", "write_driver", "sense_amp")]
NEIGHBOURS = [Path("cells/bias.spice"), Path("cells/bitcell.spice")]
DUT_START = "* amplifier under test"
DUT_END = "* read current of column 0"
RAW_START = "* search with auto-zero held open"
RAW_END = "if $fails = 0"
READ = [("tran 50p 13.2n", "tran 50p 14.2n"), ("find v(q) at=13.1n", "find v(q) at=14.1n")]

# the schematic slice's estimated wire loads, which its layout replaces
ESTIMATED = ["cdl xdut.dl 0 15f", "cdlb xdut.dlb 0 15f", "cplate_p xdut.xsa.plate_p 0 3f", "cplate_n xdut.xsa.plate_n 0 3f"]


def block(lines, start, end):
    """Index of the line that starts with start, and of the first one after it that starts with end."""
    first = [index for index, line in enumerate(lines) if line.startswith(start)]
    if len(first) != 1:
        raise ValueError(f"the offset deck must hold exactly one line starting {start!r}")
    last = next((index for index in range(first[0], len(lines)) if lines[index].startswith(end)), None)
    if last is None:
        raise ValueError(f"no line starting {end!r} after {start!r} in the offset deck")
    return first[0], last


def amplifier_prefix(netlist):
    """How the slice's netlist names the amplifier's inner nets: hierarchically, or flat after extraction."""
    body = re.search(r"(?ims)^\.subckt\s+sense_slice\b(.*?)^\.ends", netlist)
    if not body:
        raise ValueError("the netlist holds no .subckt sense_slice")
    if re.search(r"(?im)^xsa\s.*\bsense_amp\s*$", body[1]):
        return "xsa."
    if re.search(r"\bxsa_in_p\b", body[1]):
        return "xsa_"
    raise ValueError("the slice holds neither an amplifier instance xsa nor its extracted net xsa_in_p")


def slice_deck(template, dut, prefix):
    """sa_offset's deck around the slice, with the amplifier's probes renamed and no raw search."""
    lines = template.splitlines()
    start, end = block(lines, DUT_START, DUT_END)
    lines[start:end] = dut.splitlines()
    start, end = block(lines, RAW_START, RAW_END)
    del lines[start:end]
    lines = [line for line in lines if "raw_offset_mv" not in line]
    text = "\n".join(lines) + "\n"
    for early, late in READ:
        if early not in text:
            raise ValueError(f"the offset deck holds no {early!r}")
        text = text.replace(early, late)
    text = re.sub(r"\bxdut\.(\w+)", lambda match: f"xdut.{prefix}{match[1]}", text)
    return re.sub(r"\bv\((dlb?)\)", r"v(xdut.\1)", text)


def before_end(text, lines):
    if not text.endswith("\n.end\n"):
        raise ValueError("the offset deck must end with .end")
    return text[:-len(".end\n")] + "".join(line + "\n" for line in lines) + ".end\n"


def search(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    offset = re.search(r"(?m)^offset_mv = (\S+)$", done.stdout)
    if done.returncode or sa_offset.FAILED in done.stdout or not offset:
        sys.exit(f"slice_offset: the {name} search failed or printed no offset; see {folder}/{name}.log")
    return done.stdout, float(offset[1])


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    times = sa_offset.window(sa_offset.TABLE.read_text(), corner)
    template = sa_offset.DECK.read_text()
    dut = DUT.read_text()
    neighbours = [str(path.resolve()) for path in NEIGHBOURS]

    drawn = slice_deck(template, dut, amplifier_prefix(netlist.read_text()))
    drawn = sa_offset.deck(drawn, os.environ["SIGNOFF_HEADER"], str(netlist), times)
    printed, _ = search(folder, "run", before_end(drawn, [f'.include "{path}"' for path in neighbours]))
    print(printed)

    if not os.environ.get("SIGNOFF_SEED"):
        files = [str(path.resolve()) for path in SCHEMATIC] + neighbours
        schematic = sa_offset.deck(slice_deck(template, dut, "xsa."), os.environ["SIGNOFF_HEADER"], files[0], times)
        schematic = before_end(schematic, [*ESTIMATED, *(f'.include "{path}"' for path in files[1:])])
        _, offset = search(folder, "schematic", schematic)
        print(f"schematic_offset_mv = {offset}")


if __name__ == "__main__":
    main()
