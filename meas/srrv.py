import sys
from pathlib import Path

import numpy as np

from meas.waves import read_matrix

RAMPS = (("slow", "srrv_slow.txt"), ("fast", "srrv_fast.txt"))
WINDOW_V = 0.02
MIN_FALL = 0.5
MIN_SHARE = 0.02
RAMP_START = 0.01
# lowest cell supply at which the stored state is still read from the two nodes
HELD_FLOOR_V = 0.05


class RetentionError(Exception):
    pass


def read_ramp(path):
    # columns: time, cell supply, time, held bitline current, time, node q, time, node qb
    data = read_matrix(path, 8, 50, RetentionError)
    return data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def held_to_floor(supply, q, qb, floor=HELD_FLOOR_V):
    """True when the cell still stores 0 on q at every point of the fall down to floor."""
    supply, q, qb = (np.asarray(x, float) for x in (supply, q, qb))
    top = supply.max()
    start = int(np.nonzero(supply >= top * (1 - RAMP_START))[0][-1])
    supply, q, qb = supply[start:], q[start:], qb[start:]
    if supply.min() >= floor:
        return False
    above = supply >= floor
    return bool(np.all(q[above] < qb[above]))


def find_flip(supply, current, window=WINDOW_V):
    """Cell supply at the step down of the held bitline current, in volts."""
    supply = np.asarray(supply, float)
    current = np.asarray(current, float)

    # keep the falling part of the ramp, after the settling at full supply
    top = supply.max()
    start = int(np.nonzero(supply >= top * (1 - RAMP_START))[0][-1])
    supply, current = supply[start:], current[start:]
    if supply.size < 10 or supply[0] - supply.min() < 10 * window:
        raise RetentionError("the cell supply does not ramp down")
    lowest = np.minimum.accumulate(supply)

    # fall of the current across each window of supply; a rise is never a flip
    end = np.searchsorted(-lowest, -(lowest - window), side="left")
    end = np.minimum(end, supply.size - 1)
    fall = current - current[end]
    best = int(np.argmax(fall))
    if fall[best] <= MIN_FALL * max(current[best], 0) or fall[best] <= MIN_SHARE * np.max(np.abs(current)):
        raise RetentionError("no step down in the bitline current")

    # flip at the first crossing of the step's midpoint
    middle = current[best] - fall[best] / 2
    crossing = best + int(np.argmax(current[best:end[best] + 1] < middle))
    before, after = crossing - 1, crossing
    share = (current[before] - middle) / (current[before] - current[after])
    return supply[before] + share * (supply[after] - supply[before])


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m meas.srrv RUN_FOLDER", file=sys.stderr)
        return 2
    figures = []
    try:
        for name, file_name in RAMPS:
            supply, current, q, qb = read_ramp(Path(argv[1]) / file_name)
            try:
                flip, problem = find_flip(supply, current), None
            except RetentionError as error:
                flip, problem = None, error

            # No step above the floor: the cell either held its 0 until the supply was all but
            # gone (on the fast ramp the long pass gates let it flip only once the supply stops
            # at 0 V), or the data is wrong.
            if flip is None or flip < HELD_FLOOR_V:
                if not held_to_floor(supply, q, qb):
                    raise problem or RetentionError(
                        f"{name} ramp: step at {flip:.3f} V of supply, but the nodes exchanged above {HELD_FLOOR_V} V")
                flip = HELD_FLOOR_V
                print(f"srrv: {name} ramp: no flip while the supply was above {flip} V;"
                      " the figure is the ramp down to that supply, a lower bound", file=sys.stderr)
            figures.append((name, supply.max() - flip))
    except RetentionError as error:
        print(f"srrv: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"srrv_{name}_v = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
