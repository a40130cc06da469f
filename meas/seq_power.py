import numpy as np

from meas.waves import WaveError, crossings, integral, read_table

PHASE_OUTPUTS = ([f"row{i}" for i in range(4)] + [f"sel{i}" for i in range(4)]
                 + ["wl_en", "pre_n", "az_n", "iso", "wde", "sae"]
                 + [f"wdata{i}" for i in range(4)] + ["bias_en"])
HOST_OUTPUTS = ["rdy"]


class SeqPowerError(Exception):
    pass


def output_delays(time, clock, output, level, start, period):
    """Worst (rise, fall) delay from the last clock rise through level to each crossing of the output after start."""
    edges = crossings(time, clock, level, +1)
    worst = []
    for direction, word in ((+1, "rises"), (-1, "falls")):
        moves = crossings(time, output, level, direction)
        moves = moves[moves > start]
        if not moves.size:
            raise SeqPowerError(f"never {word} after {start * 1e9:.1f} ns")
        delays = []
        for moment in moves:
            before = edges[edges < moment]
            if not before.size or moment - before[-1] >= period:
                raise SeqPowerError(f"{word} at {moment * 1e9:.3f} ns with no clock edge in the period before")
            delays.append(moment - before[-1])
        worst.append(max(delays))
    return worst[0], worst[1]


def frame_energy(time, supply_current, vdd, start, stop):
    """Energy drawn from the supply between start and stop; ngspice gives a source's current into its + node."""
    energy = -vdd * integral(time, supply_current, start, stop)
    if not energy > 0:
        raise SeqPowerError(f"the supply delivered {energy:.3g} J between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return energy


def read_run(path, names):
    """The run's table, checked for every named vector."""
    try:
        table = read_table(path)
    except WaveError as error:
        raise SeqPowerError(str(error)) from None
    missing = [name for name in names if name not in table]
    if missing:
        raise SeqPowerError(f"{path}: no column {', '.join(missing)}")
    return table
