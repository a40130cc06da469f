"""Runs the routed sequencer as the kit's sky130_fd_sc_hd cells, extracted from their layouts, on its own supply.

Usage: python3 benches/seq_power.py [FLOW_RUN]  (from signoff, which sets
SIGNOFF_DIR and SIGNOFF_HEADER; FLOW_RUN defaults to build/seq_flow)
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from gen_pattern import FIRST_EDGE_NS, FIRST_SAMPLE_EDGE, FRAME_EDGES, HOLD_NS, PERIOD_NS, RESET_EDGE, SETUP_NS  # noqa: E402
from meas import seq_power  # noqa: E402

RESULTS = Path("results/sky130hd/fagus_seq/base")
LOADS = ROOT / "flow" / "output_loads.sdc"

INPUTS = ["clk", "rst_n", "slp", "cen_n", "wen_n"] + [f"a{i}" for i in range(6)] + [f"d{i}" for i in range(4)]
OUTPUTS = seq_power.HOST_OUTPUTS + seq_power.PHASE_OUTPUTS
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

# clock driver and host pins, as the testbenches drive them
EDGE_NS = 0.1
CLOCK_OHMS = 100
HOST_OHMS = 1000

# write row 15 word 1 of ones, read row 0 word 2, write row 15 word 3 of
# zeros, read row 0 word 0: every row, select and data output moves both ways
OPERATIONS = [("write", 61, 0xF), ("read", 2, 0), ("write", 63, 0x0), ("read", 0, 0)]
ENERGY_OPERATION = 1


class BenchError(Exception):
    pass


def node(name):
    """SPICE node of a Verilog net: port bits lose their brackets, others get a prefix."""
    name = name.strip().lstrip("\\").strip()
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if bit and f"{bit[1]}{bit[2]}" in INPUTS + OUTPUTS:
        return f"{bit[1]}{bit[2]}"
    if name in INPUTS + OUTPUTS:
        return name
    return "n_" + re.sub(r"\W", "_", name)


def read_verilog(text):
    """(instances as (cell, name, {pin: net}), aliases as (net, net)) of a flat netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    body = text[text.index(");") + 2:text.rindex("endmodule")]
    instances, aliases = [], []
    for statement in re.split(r";\s*\n", body):
        statement = " ".join(statement.split())
        if not statement or re.match(r"(input|output|inout|wire)\b", statement):
            continue
        if statement.startswith("assign "):
            left, right = statement[len("assign "):].split("=")
            aliases.append((left.strip(), right.strip().rstrip(";")))
            continue
        head = re.match(r"(sky130_fd_sc_hd__\w+)\s+(\\\S+ |\S+)\s*\((.*)\)$", statement.rstrip(";"))
        if not head:
            raise BenchError(f"unparsed netlist statement: {statement[:80]}")
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*(\\\S+ |[^()\s]+)\s*\)", head[3]))
        instances.append((head[1], head[2].strip(), pins))
    if not instances:
        raise BenchError("the netlist holds no kit cell")
    return instances, aliases


def read_kit_cells(text, wanted):
    """{cell: (ports, body lines)} of the named kit subcircuits."""
    cells = {}
    for match in re.finditer(r"(?ms)^\.subckt (\S+) ([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends", text):
        if match[1] in wanted:
            ports = match[2].replace("\n+", " ").split()
            cells[match[1]] = (ports, match[3].strip().splitlines())
    missing = sorted(set(wanted) - set(cells))
    if missing:
        raise BenchError(f"no kit subcircuit for {', '.join(missing)}")
    return cells


def read_spef(text):
    """{net: wiring capacitance in F} from the flow's extraction."""
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.M)
    if not units or units[2].upper() not in ("PF", "FF"):
        raise BenchError("the SPEF has no capacitance unit")
    scale = float(units[1]) * (1e-12 if units[2].upper() == "PF" else 1e-15)
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", text, re.M))
    caps = {}
    for key, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        caps[names.get(key, key).replace("\\", "")] = float(total) * scale
    if not caps:
        raise BenchError("the SPEF holds no net")
    return caps


def read_loads(text):
    """{output node: load in F} from the flow's set_load lines."""
    loads = {node(port): float(value) * 1e-12
             for value, port in re.findall(r"set_load\s+(\S+)\s+\[get_ports\s+\{(\S+)\}\]", text)}
    missing = [name for name in OUTPUTS if name not in loads]
    if missing:
        raise BenchError(f"no load for {', '.join(missing)}")
    return loads


def routed_netlist(verilog, kit_text, spef):
    """The routed sequencer as one subcircuit, and the kit subcircuits that it uses."""
    instances, aliases = read_verilog(verilog)
    same = {}

    def root(net):
        while net in same:
            net = same[net]
        return net

    for left, right in aliases:
        left, right = root(node(left)), root(node(right))
        if left != right:
            # a port keeps its own name
            if right in INPUTS + OUTPUTS:
                left, right = right, left
            same[right] = left

    cells = read_kit_cells(kit_text, {cell for cell, _, _ in instances})
    lines = [f".subckt fagus_seq_routed {' '.join(INPUTS + OUTPUTS)} vdd vss"]
    used = set()
    for cell, name, pins in instances:
        ports, _ = cells[cell]
        nodes = []
        for port in ports:
            if port in POWER:
                nodes.append(POWER[port])
            elif port in pins:
                nodes.append(root(node(pins[port])))
            else:
                nodes.append(f"open_{len(lines)}_{port.lower()}")
        used.update(nodes)
        instance = re.sub(r"\W", "_", name.lstrip("\\"))
        lines.append(f"x{instance} {' '.join(nodes)} {cell}")
    for net, farads in sorted(spef.items()):
        target = root(node(net))
        if target in used and farads > 0:
            lines.append(f"cw_{target} {target} vss {farads:.4g}")
    lines.append(".ends fagus_seq_routed")

    kit = []
    for cell, (ports, body) in sorted(cells.items()):
        kit += [f".subckt {cell} {' '.join(ports)}", *body, ".ends"]
    return "\n".join(lines) + "\n", "\n".join(kit) + "\n"


def edge_ns(index, period_ns):
    return FIRST_EDGE_NS + index * period_ns


def stimulus(period_ns=PERIOD_NS):
    """{input: [(time ns, level)]}, the moment of the read frame, the first output edge and the stop time."""
    last = FIRST_SAMPLE_EDGE + FRAME_EDGES * len(OPERATIONS) + 3
    levels = {name: [(0.0, 0)] for name in INPUTS}
    levels["cen_n"] = [(0.0, 1)]
    levels["wen_n"] = [(0.0, 1)]
    levels["clk"] = [(0.0, 0)]
    for index in range(last + 1):
        levels["clk"] += [(edge_ns(index, period_ns), 1), (edge_ns(index, period_ns) + period_ns / 2, 0)]
    # released half a period before the first edge that sees it, as in macro_pattern
    levels["rst_n"].append((edge_ns(RESET_EDGE, period_ns) - period_ns / 2, 1))

    for count, (kind, address, data) in enumerate(OPERATIONS):
        sample = edge_ns(FIRST_SAMPLE_EDGE + FRAME_EDGES * count, period_ns)
        start = sample - SETUP_NS
        levels["cen_n"] += [(start, 0), (sample + HOLD_NS, 1)]
        levels["wen_n"] += [(start, 0 if kind == "write" else 1), (sample + HOLD_NS, 1)]
        for bit in range(6):
            levels[f"a{bit}"].append((start, (address >> bit) & 1))
        for bit in range(4):
            levels[f"d{bit}"].append((start, (data >> bit) & 1 if kind == "write" else 0))

    # sleep at the boundary after the last frame, wake two edges later
    boundary = FIRST_SAMPLE_EDGE + FRAME_EDGES * len(OPERATIONS)
    levels["slp"] += [(edge_ns(boundary, period_ns) - SETUP_NS, 1), (edge_ns(boundary + 2, period_ns) - SETUP_NS, 0)]

    read = edge_ns(FIRST_SAMPLE_EDGE + FRAME_EDGES * ENERGY_OPERATION, period_ns)
    first = edge_ns(FIRST_SAMPLE_EDGE, period_ns)
    return levels, read, first, edge_ns(last, period_ns) + period_ns / 2


def pwl(changes):
    points = ["0 {0}".format("{vdd}" if changes[0][1] else 0)]
    level = changes[0][1]
    for time, new in changes[1:]:
        if new != level:
            points += [f"{time - EDGE_NS / 2:.4f}n {'{vdd}' if level else 0}", f"{time + EDGE_NS / 2:.4f}n {'{vdd}' if new else 0}"]
            level = new
    return "pwl(" + " ".join(points) + ")"


def deck(header, loads, period_ns):
    levels, _, _, stop_ns = stimulus(period_ns)
    lines = ["seq_power: routed fagus_seq as kit cells on its own supply", f'.include "{header}"',
             '.include "seq_cells.spice"', '.include "seq_routed.spice"', "",
             "* own supply", "vseq vdd_seq 0 {vdd}", "", "* host pins through a source resistance"]
    for name in INPUTS:
        ohms = CLOCK_OHMS if name == "clk" else HOST_OHMS
        lines += [f"v{name} {name}_src 0 {pwl(sorted(levels[name]))}", f"r{name} {name}_src {name} {ohms}"]
    lines += ["", f"xseq {' '.join(INPUTS + OUTPUTS)} vdd_seq 0 fagus_seq_routed", "",
              "* gate load of each output, as the flow was given it"]
    lines += [f"cload_{name} {name} 0 {loads[name]:.4g}" for name in OUTPUTS]
    vectors = " ".join(["v(clk)"] + [f"v({name})" for name in OUTPUTS] + ["i(vseq)"])
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option klu",
              f"save {vectors}", f"tran 25p {stop_ns:.2f}n", f"wrdata seq_power.txt {vectors}", "rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(folder, vdd, period_ns=PERIOD_NS):
    _, read_ns, first_ns, _ = stimulus(period_ns)
    names = ["time", "v(clk)", "i(vseq)"] + [f"v({name})" for name in OUTPUTS]
    table = seq_power.read_run(folder / "seq_power.txt", names)
    time, clock = table["time"], table["v(clk)"]
    figures = [("seq_energy_pj", 1e12 * seq_power.frame_energy(
        time, table["i(vseq)"], vdd, (read_ns - SETUP_NS) * 1e-9, (read_ns - SETUP_NS + FRAME_EDGES * period_ns) * 1e-9))]
    slowest = 0.0
    for name in OUTPUTS:
        try:
            rise, fall = seq_power.output_delays(time, clock, table[f"v({name})"], vdd / 2,
                                                 (first_ns - 1.0) * 1e-9, period_ns * 1e-9)
        except seq_power.SeqPowerError as error:
            raise BenchError(f"{name}: {error}") from None
        figures += [(f"seq_{name}_rise_ns", rise * 1e9), (f"seq_{name}_fall_ns", fall * 1e9)]
        if name in seq_power.PHASE_OUTPUTS:
            slowest = max(slowest, rise, fall)
    figures.append(("seq_delay_max_ns", slowest * 1e9))
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="routed sequencer as kit cells")
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build" / "seq_flow")
    run, period_ns = parser.parse_args(argv[1:]).run, PERIOD_NS
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        verilog = (run / RESULTS / "6_final.v").read_text()
        spef = read_spef((run / RESULTS / "6_final.spef").read_text())
        extracted = "\n".join(path.read_text() for path in sorted((run / "cells").glob("*.spice")))
        routed, kit = routed_netlist(verilog, extracted, spef)
        (folder / "seq_routed.spice").write_text("* generated by benches/seq_power.py from the flow's 6_final.v\n" + routed)
        (folder / "seq_cells.spice").write_text("* the kit cells that the routed netlist uses, extracted by flow/seq_flow.sh\n" + kit)
        (folder / "seq_power.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], read_loads(LOADS.read_text()), period_ns))
        done = subprocess.run(["ngspice", "-b", "seq_power.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "run.log").write_text(done.stdout + done.stderr)
        if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b", done.stdout + done.stderr):
            raise BenchError(f"ngspice failed; see {folder}/run.log")
        figures = measure(folder, vdd, period_ns)
    except (OSError, BenchError, seq_power.SeqPowerError) as error:
        print(f"seq_power: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
