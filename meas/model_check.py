"""Parameters of the read model from model_check's transistor runs, and the model's figures."""

import math
import re

FINGERPRINT_SPREAD_MV = 0.1
# the regeneration fit leaves out runs this close to the offset, where its own error dominates
FIT_FLOOR_MV = 1.0
TRIM_FIELDS = ("inject", "fingerprint_mv", "split_mv", "in_mv", "out_mv", "one", "decision_ns", "q_rise_ns")
READ0 = ("fingerprint_mv", "sae_driver_ns", "wl_delay_ns", "window_ns", "hold_ns", "cell_charge_fc",
         "leak_charge_fc", "split_mv", "decision_ns", "q_fall_ns")
READ1 = ("fingerprint_mv", "split_mv", "window_ns", "sae_ns", "access_ns", "sae_to_q_ns")
NOISE = ("sampled_uv", "amplifying_uv", "tail_enable_v")
MODEL = ("access_ns", "sae_to_q_ns", "sae_ns", "split_mv", "latch_input_mv", "decision_ns")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelCheckError(Exception):
    pass


def figures(text, prefix, names):
    """The lines 'prefix name = value' of a log, each of the names exactly once."""
    found = {}
    for name, value in re.findall(rf"(?m)^{prefix} (\w+) = ({NUMBER})\s*$", text):
        if name in found:
            raise ModelCheckError(f"{prefix} {name} printed twice")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelCheckError(f"no {prefix} figure {', '.join(missing)}")
    return {name: found[name] for name in names}


def trims(text):
    """The runs of the offset search, in the order they ran."""
    runs = []
    for line in re.findall(r"(?m)^trim \d+ (.*)$", text):
        pairs = dict(re.findall(rf"(\w+)=({NUMBER})(?=\s|$)", line))
        if sorted(pairs) != sorted(TRIM_FIELDS):
            raise ModelCheckError(f"unreadable search run: {line}")
        runs.append({name: float(pairs[name]) for name in TRIM_FIELDS})
    if len(runs) < 4:
        raise ModelCheckError(f"{len(runs)} runs of the offset search, at least 4 needed")
    return runs


def fingerprint_spread(values):
    """Largest difference between the die fingerprints of the runs."""
    if len(values) < 2:
        raise ModelCheckError("fewer than two fingerprints")
    return max(values) - min(values)


def offset(runs):
    """Bitline split at which the decision flips: the mean of the splits of the closest runs on
    either side, and the width of that bracket."""
    zeros = [run for run in runs if run["one"] == 0]
    ones = [run for run in runs if run["one"] == 1]
    if not zeros or not ones:
        raise ModelCheckError("the offset search did not bracket the flip")
    low = max(zeros, key=lambda run: run["inject"])
    high = min(ones, key=lambda run: run["inject"])
    if low["inject"] >= high["inject"] or low["split_mv"] >= high["split_mv"]:
        raise ModelCheckError("the decisions of the offset search are not monotonic in the split")
    return (low["split_mv"] + high["split_mv"]) / 2, high["split_mv"] - low["split_mv"]


def slope(xs, ys):
    """Least-squares line through the points: slope and intercept."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ModelCheckError("a line needs two points or more")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ModelCheckError("a line through points at one abscissa")
    gradient = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return gradient, mean_y - gradient * mean_x


def regeneration(runs, flip_mv, gain, supply_v):
    """Latch delay and regeneration time constant, from decision = latch + tau ln(supply / (gain |v|))."""
    points = [run for run in runs if run["decision_ns"] > 0 and abs(run["split_mv"] - flip_mv) >= FIT_FLOOR_MV]
    if len(points) < 3:
        raise ModelCheckError(f"{len(points)} decisions at least {FIT_FLOOR_MV} mV from the offset, 3 needed")
    logs = [math.log(supply_v / (gain * 1e-3 * abs(run["split_mv"] - flip_mv))) for run in points]
    tau, latch = slope(logs, [run["decision_ns"] for run in points])
    if tau <= 0:
        raise ModelCheckError(f"decisions do not slow down as the input shrinks (tau {tau:.4g} ns)")
    return tau, latch


def parameters(read0, runs, noise, supply_v, seed):
    """The model's parameter file as a dict, for one corner and die."""
    flip, _ = offset(runs)
    split = [run["split_mv"] for run in runs]
    gain, _ = slope(split, [run["out_mv"] for run in runs])
    coupling, _ = slope(split, [run["in_mv"] for run in runs])
    if gain <= 0 or coupling <= 0:
        raise ModelCheckError(f"preamplifier gain {gain:.4g} or coupling {coupling:.4g} not positive")
    tau, latch = regeneration(runs, flip, gain, supply_v)
    # the output after the clearest decision, since a slow decision also slows its edge
    rises = [run for run in runs if run["one"] == 1 and run["q_rise_ns"] > 0]
    if not rises:
        raise ModelCheckError("no run of the offset search timed a rising output")
    q_rise = max(rises, key=lambda run: run["split_mv"])["q_rise_ns"]
    if read0["window_ns"] <= 0 or read0["hold_ns"] <= 0 or read0["split_mv"] >= 0:
        raise ModelCheckError("the read of 0 has no window, no hold or a split of the wrong sign")
    charge = read0["cell_charge_fc"] - read0["leak_charge_fc"]
    if charge <= 0:
        raise ModelCheckError("the read of 0 drew no net charge from its bitline")
    noise_mv = math.hypot(noise["sampled_uv"] / coupling, noise["amplifying_uv"] / gain) / 1e3
    values = {
        "supply_v": supply_v,
        "sae_driver_ns": read0["sae_driver_ns"],
        "wl_delay_ns": read0["wl_delay_ns"],
        "window_ns": read0["window_ns"],
        "cell_current_ua": read0["cell_charge_fc"] / read0["window_ns"],
        "leak_current_ua": read0["leak_charge_fc"] / read0["hold_ns"],
        "bitline_cap_ff": 1e3 * charge / -read0["split_mv"],
        "noise_mv": noise_mv,
        "preamp_gain": gain,
        "regen_tau_ns": tau,
        "latch_ns": latch,
        "q_rise_ns": q_rise,
        "q_fall_ns": read0["q_fall_ns"],
        "seed": seed,
    }
    # the read path holds one slice, so its residue stands for every bit
    for bit in range(4):
        values[f"offset_mv_{bit}"] = flip
    return values


def write_parameters(path, values):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))


def error_pct(model, transistors):
    if transistors <= 0:
        raise ModelCheckError(f"transistor figure {transistors} not positive")
    return 100 * abs(model - transistors) / transistors


def record(text):
    """Reads, failures and each bit's mean and sigma of the latch input less the split."""
    counts = figures(text, "record", ("reads", "failures", "wrong_bits", "split_mv"))
    bits = re.findall(rf"(?m)^record bit (\d) mean_mv = ({NUMBER}) sigma_mv = ({NUMBER})\s*$", text)
    if sorted(int(bit) for bit, _, _ in bits) != [0, 1, 2, 3]:
        raise ModelCheckError("the record printed no statistics for every bit")
    if counts["reads"] < 1:
        raise ModelCheckError("the record holds no read")
    spread = {int(bit): (float(mean), float(sigma)) for bit, mean, sigma in bits}
    return counts, [spread[bit] for bit in range(4)]


def failure(split_mv, spread):
    """Read-failure rate at a split: a read fails when any bit's latch input has the wrong sign,
    with a 0 and a 1 equally likely in every bit."""
    passing = 1.0
    for mean, sigma in spread:
        if sigma <= 0:
            raise ModelCheckError("a bit with no spread in its latch input")
        wrong = 0.25 * (math.erfc((split_mv + mean) / (sigma * math.sqrt(2)))
                        + math.erfc((split_mv - mean) / (sigma * math.sqrt(2))))
        passing *= 1 - wrong
    return 1 - passing


def split_for_rate(spread, rate=1e-6, top_mv=1e3):
    """Split at which the read-failure rate falls to rate, by bisection."""
    low, high = 0.0, top_mv
    if failure(high, spread) > rate:
        raise ModelCheckError(f"no split under {top_mv} mV reaches a failure rate of {rate}")
    if failure(low, spread) <= rate:
        return low
    for _ in range(60):
        middle = (low + high) / 2
        if failure(middle, spread) > rate:
            low = middle
        else:
            high = middle
    return (low + high) / 2
