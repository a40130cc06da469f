"""Bits, access time and read energy of the macro_pattern run.

Usage: python3 -m meas.macro RUN_FOLDER [OPS_CSV]
"""

import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas.waves import WaveError, crossings, integral, read_table, value_at

FRAME_NS = 8.0
BITS = 4
# core supplies, each with its source v<block> on node vdd_<block>
BLOCKS = ("array", "decoder", "precharge", "slice", "phase", "bias")
# a level counts as a logic value only within this share of the supply from its rail
VALID_SHARE = 0.2


@dataclass
class Operation:
    index: int
    kind: str
    address: int
    data: int
    group: str
    sample_ns: float


@dataclass
class Result:
    bits_correct: int
    march_bits: int
    word_errors: int
    access_ns: float
    energy_pj: float
    block_energy_pj: dict
    reads: int


def read_operations(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    rows = [row for row in csv.reader(open(path)) if row and not row[0].startswith("#")]
    if not rows or rows[0] != ["index", "kind", "address", "data", "group", "sample_ns"]:
        raise WaveError(f"{path}: missing header")
    operations = []
    for row in rows[1:]:
        try:
            index, kind, address, data, group, sample = row
            operation = Operation(int(index), kind, int(address), int(data), group, float(sample))
        except ValueError:
            raise WaveError(f"{path}: bad line {row}") from None
        if operation.kind not in ("read", "write") or operation.group not in ("march", "bits"):
            raise WaveError(f"{path}: bad line {row}")
        operations.append(operation)
    if not any(op.kind == "read" for op in operations):
        raise WaveError(f"{path}: no read")
    return operations


def analysis_seconds(log_path):
    """ngspice's own count of the transient's CPU time, from the run log."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise WaveError(f"{log_path}: no such file")
    found = re.findall(r"Total analysis time \(seconds\) = ([-+.\deE]+)", log_path.read_text())
    if len(found) != 1:
        raise WaveError(f"{log_path}: {len(found)} analysis time lines")
    return float(found[0])


def block_power(table):
    """Power drawn from each core supply, from its node voltage and its source current."""
    power = {}
    for block in BLOCKS:
        names = (f"v(vdd_{block})", f"i(v{block})")
        missing = [name for name in names if name not in table]
        if missing:
            raise WaveError(f"no column {', '.join(missing)}")
        power[block] = -table[names[0]] * table[names[1]]
    return power


def measure(table, operations):
    time = table["time"]
    power = block_power(table)
    vdd = float(np.median(table["v(vdd_array)"]))
    half = vdd / 2
    outputs = [table[f"v(q{bit})"] for bit in range(BITS)]

    march_bits = 0
    word_errors = 0
    access = []
    energy = {block: [] for block in BLOCKS}
    for op in operations:
        if op.kind != "read":
            continue
        # The clock comes to the sequencer as a digital event at the sampling edge itself.
        edge = op.sample_ns * 1e-9
        end = edge + FRAME_NS * 1e-9
        if edge < time[0] or end > time[-1]:
            raise WaveError(f"read {op.index}: its frame from {op.sample_ns} ns lies outside the record")
        for block in BLOCKS:
            energy[block].append(integral(time, power[block], edge, end))

        wrong = 0
        for bit in range(BITS):
            q = outputs[bit]
            expected = (op.data >> bit) & 1
            before = value_at(time, q, edge) > half
            final = value_at(time, q, end - 0.05e-9)
            valid = final > (1 - VALID_SHARE) * vdd if expected else final < VALID_SHARE * vdd
            frame = crossings(time[(time >= edge) & (time <= end)], q[(time >= edge) & (time <= end)], half)
            if expected != before:
                ok = valid and len(frame) == 1
                if ok:
                    access.append(float(frame[0]) - edge)
            else:
                ok = valid and len(frame) == 0
            wrong += not ok
        if op.group == "march":
            march_bits += BITS - wrong
        else:
            word_errors += wrong

    # Each block is rounded to 0.1 fJ as printed, and the total is their sum,
    # so the printed figures add up exactly.
    block_energy = {block: round(float(np.mean(energy[block])) * 1e12, 4) for block in BLOCKS}
    return Result(
        bits_correct=max(0, march_bits - word_errors),
        march_bits=march_bits,
        word_errors=word_errors,
        access_ns=max(access) * 1e9 if access else float("nan"),
        energy_pj=round(sum(block_energy.values()), 4),
        block_energy_pj=block_energy,
        reads=len(energy["array"]),
    )


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    run = Path(argv[1])
    ops_path = Path(argv[2]) if len(argv) == 3 else Path(__file__).resolve().parent.parent / "benches" / "macro_pattern_ops.csv"
    try:
        result = measure(read_table(run / "macro_pattern.txt"), read_operations(ops_path))
        cpu = analysis_seconds(run / "run.log")
    except WaveError as error:
        print(f"meas.macro: {error}", file=sys.stderr)
        return 1
    print(f"bits_correct = {result.bits_correct}")
    print(f"march_bits = {result.march_bits}")
    print(f"word_errors = {result.word_errors}")
    if np.isfinite(result.access_ns):
        print(f"access_ns = {result.access_ns:.4f}")
    else:
        print("meas.macro: no output edge in any read", file=sys.stderr)
    print(f"energy_pj = {result.energy_pj:.4f}")
    for block in BLOCKS:
        print(f"energy_{block}_pj = {result.block_energy_pj[block]:.4f}")
    print(f"reads = {result.reads}")
    print(f"cpu_minutes = {cpu / 60:.1f}")
    return 0 if np.isfinite(result.access_ns) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
