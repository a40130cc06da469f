"""Breaks the sense amplifier's offset after compensation down by device group.

Usage: python3 scripts/residue_study.py [--corner C ...] [--jobs N]

Every run here is a scratch run under build/residue/ with the kit's mismatch switched off. The
nominal sa_offset deck that `signoff sim ... --samples 0` writes is copied, its raw search is cut,
and its compensated search is narrowed. One device of each pair then gets its pair's difference
sigma, a gate source for a MOS or a longer resistor or a wider cap, in both signs. The odd part of
the offset's shift is that pair's term. The threshold and matching sigmas come from the kit's own
mismatch constants and are checked against 40 seeds of single devices.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "build/residue"
SIGNOFF_RUNS = ROOT / "build/signoff/fagus.sim.sa_offset/spec/sa_offset"
SEEDS = range(1, 41)

# matching constants of the kit's models_global.spice, in V um or per um
NFET_VTH = 3.356e-3
PFET_VTH = 5.856e-3
HIGH_PO_BODY = 2.06e-2
HIGH_PO_HEAD = 6.3e-2
MIM_AREA = 4.7e-3

# group, subcircuit, instance in the deck, devices; a single device gets its own sigma
GROUPS = [
    ("preamplifier pair", "sense_amp", "xdut", ["xm1", "xm2"]),
    ("preamplifier loads", "sense_amp", "xdut", ["xrln", "xrlp"]),
    ("auto-zero switches", "sense_amp", "xdut", ["xazp", "xazn"]),
    ("isolation pmos", "sense_amp", "xdut", ["xisop", "xison"]),
    ("plate equalizer", "sense_amp", "xdut", ["xeq"]),
    ("coupling caps", "sense_amp", "xdut", ["xcp", "xcn"]),
    ("StrongARM input pair", "sense_amp", "xdut", ["xsa1", "xsa2"]),
    ("StrongARM cross-coupled nmos", "sense_amp", "xdut", ["xsn1", "xsn2"]),
    ("StrongARM cross-coupled pmos", "sense_amp", "xdut", ["xsp1", "xsp2"]),
    ("StrongARM output resets", "sense_amp", "xdut", ["xsr1", "xsr2"]),
    ("StrongARM inner resets", "sense_amp", "xdut", ["xsr3", "xsr4"]),
    ("decision buffer nmos", "sense_amp", "xdut", ["xda_n", "xdb_n"]),
    ("decision buffer pmos", "sense_amp", "xdut", ["xda_p", "xdb_p"]),
    ("plate holders", "sense_amp", "xdut", ["xholdp", "xholdn"]),
    ("column mux pmos, column 0", "column_mux", "xmux", ["xp0", "xpb0"]),
    ("column mux nmos, column 0", "column_mux", "xmux", ["xn0", "xnb0"]),
    ("precharge pull-ups, column 0", "precharge", "xpre0", ["xpull_bl", "xpull_blb"]),
]

# narrow search first; the wide one only where the narrow one does not bracket the flip
SEARCHES = [(0.016, 12), (0.064, 14)]
FAILED = "a measurement failed or a trim search did not bracket the flip"


def threshold_sigma(model, width, length):
    """Threshold sigma of one device, in V, as the kit's delvto expressions scale it."""
    area = width * length
    if model.endswith("nfet_01v8"):
        scale = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / area + 0.999)
        return NFET_VTH / math.sqrt(area) * scale
    if model.endswith("pfet_01v8"):
        return PFET_VTH / math.sqrt(area)
    raise ValueError(f"no threshold mismatch for {model}")


def resistor_sigma(head, body, length, width=0.35):
    """Relative sigma of one high_po resistor from its head and body resistances."""
    head_part = head * HIGH_PO_HEAD / math.sqrt(width)
    body_part = body * HIGH_PO_BODY / math.sqrt(width * length)
    return math.hypot(head_part, body_part) / (head + body)


def cap_sigma(width, length, edge):
    """Relative sigma of one MIM cap; edge is the kit's sw_cap_mim_dw in um."""
    return MIM_AREA / math.sqrt((width + edge) * (length + edge))


def figure(text, name):
    """The one printed 'name = number' of a log; anything else is an error."""
    if FAILED in text:
        raise ValueError(f"the deck reports: {FAILED}")
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines for {name}")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is {found[0]}")
    return value


def breakdown(nominal, shifts):
    """Terms from the offsets of both signs: {group: (plus, minus)} in mV.

    Returns rows of (group, term, even part, share) in the order given, the root-sum-square and
    the largest group.
    """
    if not shifts:
        raise ValueError("no groups")
    terms = {group: (plus - minus) / 2 for group, (plus, minus) in shifts.items()}
    total = math.sqrt(sum(term ** 2 for term in terms.values()))
    rows = []
    for group, (plus, minus) in shifts.items():
        share = terms[group] ** 2 / total ** 2 if total else 0.0
        rows.append((group, abs(terms[group]), (plus + minus) / 2 - nominal, share))
    largest = max(rows, key=lambda row: row[1])[0]
    return rows, total, largest


def device_line(cells, subckt, device):
    block = subckt_block(cells, subckt)
    lines = [line for line in block.splitlines() if line.split()[:1] == [device]]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines for {device} in {subckt}")
    return lines[0]


def subckt_block(cells, subckt):
    match = re.search(rf"^\.subckt {re.escape(subckt)} .*?^\.ends\b[^\n]*\n", cells, re.M | re.S)
    if not match:
        raise ValueError(f"no subcircuit {subckt}")
    return match.group(0)


def sizes(line):
    tokens = line.split()
    values = dict(token.split("=", 1) for token in tokens if "=" in token)
    model = next(token for token in tokens[1:] if token.startswith("sky130_fd_pr__"))
    return model, {key: float(value) for key, value in values.items()}


def perturbed(line, change):
    """The device line and any extra line, with the change applied to it."""
    model, values = sizes(line)
    tokens = line.split()
    if model.endswith(("nfet_01v8", "pfet_01v8")):
        gate = tokens[2]
        tokens[2] = "residue_gate"
        return [" ".join(tokens), f"vresidue residue_gate {gate} {change:.6g}"]
    key = {"res_high_po_0p35": "l", "cap_mim_m3_1": "w"}[model.split("__")[1]]
    tokens = [f"{key}={values[key] + change:.6g}" if token.startswith(key + "=") else token for token in tokens]
    return [" ".join(tokens)]


def scratch_deck(deck, cells, subckt, instance, line, extra):
    block = subckt_block(cells, subckt)
    copy = block.replace(f".subckt {subckt} ", f".subckt {subckt}_residue ", 1)
    changed = copy.replace(line + "\n", "\n".join(extra) + "\n", 1)
    if changed == copy:
        raise ValueError(f"could not change {line!r}")
    copy = changed
    copy = re.sub(r"^\.ends\b.*$", f".ends {subckt}_residue", copy, flags=re.M)
    lines = deck.splitlines()
    marked = [index for index, text in enumerate(lines) if text.split()[:1] == [instance]]
    if len(marked) != 1:
        raise ValueError(f"{len(marked)} lines for {instance} in the deck")
    tokens = lines[marked[0]].split()
    if tokens[-1] != subckt:
        raise ValueError(f"{instance} is not an instance of {subckt}")
    lines[marked[0]] = " ".join(tokens[:-1] + [f"{subckt}_residue"])
    return "\n".join(lines) + "\n", cells + "\n" + copy


def search_deck(deck, half_range, steps):
    """The nominal deck with its compensated search narrowed and everything after it cut."""
    for old, new in ((f"set lo = -0.04\n", f"set lo = -{half_range}\n"), (f"set hi = 0.04\n", f"set hi = {half_range}\n"),
                     ("repeat 9\n", f"repeat {steps}\n")):
        if deck.count(old) != 1:
            raise ValueError(f"the deck holds {old.strip()!r} {deck.count(old)} times")
        deck = deck.replace(old, new)
    head, marker, _ = deck.partition("* thresholds by maximum-gm extrapolation")
    if not marker or "set offset = " not in head:
        raise ValueError("the deck's compensated search was not found")
    return head + f"""if $fails = 0
  let offset_mv = $offset*1000
  echo "offset_mv = $&offset_mv"
else
  echo "{FAILED}"
end
rusage
.endc
.end
"""


def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return log


def offset(folder, name, deck, cells):
    for half_range, steps in SEARCHES:
        (folder / f"{name}.cells.spice").write_text(cells)
        text = search_deck(deck, half_range, steps).replace(str(folder / "cells.spice"), str(folder / f"{name}.cells.spice"))
        log = ngspice(folder, name, text)
        try:
            return figure(log, "offset_mv")
        except ValueError:
            continue
    raise SystemExit(f"residue_study: {folder / name}.log gave no offset")


def sigma_deck(header, devices, vdd):
    lines = ["threshold and matching of single devices", f'.include "{header}"', f"vdd vdd 0 {vdd}"]
    for index, (model, values) in enumerate(devices):
        width, length = values.get("w", 0.35), values["l"]
        junction = f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"
        current = 100e-9 * width / length
        # gate servoed to a constant current at 50 mV drain bias; a diode connection would fold the
        # short devices' drain-induced barrier lowering into the threshold
        if model.endswith("nfet_01v8"):
            lines += [f"x{index} d{index} g{index} 0 0 {model} w={width:g} l={length:g} {junction}",
                      f"vd{index} d{index} 0 0.05", f"h{index} g{index} r{index} vd{index} 1e9",
                      f"vr{index} r{index} 0 {1e9 * current:.6g}"]
        elif model.endswith("pfet_01v8"):
            lines += [f"x{index} d{index} g{index} vdd vdd {model} w={width:g} l={length:g} {junction}",
                      f"vd{index} vdd d{index} 0.05", f"h{index} g{index} r{index} vd{index} -1e9",
                      f"vr{index} r{index} 0 {-1e9 * current:.6g}"]
        elif "res_high_po" in model:
            lines += [f"x{index} d{index} 0 0 {model} l={length:g}", f"v{index} d{index} 0 1",
                      f"x{index}n n{index} 0 0 {model} l={length + 1:g}", f"v{index}n n{index} 0 1"]
        else:
            lines += [f"x{index} d{index} 0 {model} w={width:g} l={length:g}", f"v{index} d{index} 0 dc 0 ac 1"]
    lines += [".control", "set num_threads=1", "op"]
    for index, (model, _) in enumerate(devices):
        if model.endswith("nfet_01v8"):
            lines += [f"let vgs = v(g{index})", f'echo "value_{index} = $&vgs"']
        elif model.endswith("pfet_01v8"):
            lines += [f"let vsg = v(vdd) - v(g{index})", f'echo "value_{index} = $&vsg"']
        elif "res_high_po" in model:
            lines += [f"let r = -1/i(v{index})", f'echo "value_{index} = $&r"',
                      f"let r = -1/i(v{index}n)", f'echo "longer_{index} = $&r"']
    lines += ["ac lin 1 1e6 1e6"]
    for index, (model, _) in enumerate(devices):
        if "cap_mim" in model:
            lines += [f"let capacitance = imag(-i(v{index}))/(2*pi*1e6)", f'echo "value_{index} = $&capacitance"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured_sigmas(folder, header, devices, vdd, jobs):
    """Sample sigma of each device's value over the seeds, and the nominal values."""
    def run(seed):
        text = header
        if seed:
            text = text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
            text = re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
            if "MC_MM_SWITCH=1" not in text or f"seed={seed}" not in text:
                raise SystemExit("residue_study: the header has no mismatch switch or seed")
        path = folder / f"sigma_header_{seed}.spice"
        path.write_text(text)
        log = ngspice(folder, f"sigma_{seed}", sigma_deck(path, devices, vdd))
        values = [figure(log, f"value_{index}") for index in range(len(devices))]
        longer = {index: figure(log, f"longer_{index}") for index, (model, _) in enumerate(devices) if "res_high_po" in model}
        return values, longer

    with ThreadPoolExecutor(jobs) as pool:
        runs = list(pool.map(run, [0, *SEEDS]))
    (nominal, longer), seeded = runs[0], np.array([values for values, _ in runs[1:]])
    return nominal, longer, seeded.std(axis=0, ddof=1)


def study(corner, jobs):
    folder = STUDY / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    done = subprocess.run(["signoff", "sim", "signoff/fagus.toml", "sa_offset", "--corner", corner, "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True)
    source = SIGNOFF_RUNS / corner
    if done.returncode or not (source / "run.sp").is_file():
        sys.stdout.write(done.stdout + done.stderr)
        raise SystemExit(f"residue_study: no nominal sa_offset deck at {corner}")
    header = (source / "header.spice").read_text()
    if "MC_MM_SWITCH=0" not in header:
        raise SystemExit("residue_study: the nominal deck has mismatch on")
    for name in ("header.spice", "cells.spice"):
        shutil.copy(source / name, folder / name)
    shutil.copy(SIGNOFF_RUNS.parent.parent / "spice/.spiceinit", folder / ".spiceinit")
    deck = (source / "run.sp").read_text().replace(str(source), str(folder))
    cells = (folder / "cells.spice").read_text()
    vdd = float(re.search(r"^\.param vdd=(\S+)", header, re.M).group(1))
    edge = 0.15 - 0.095 if "cap_low" in header else 0.15 + 0.095 if "cap_high" in header else 0.15

    # single-device sigmas, from the kit's constants and from the seeds
    lines = {(group, device): device_line(cells, subckt, device) for group, subckt, _, devices in GROUPS for device in devices}
    kinds = sorted({(sizes(line)[0], tuple(sorted(sizes(line)[1].items()))) for line in lines.values()})
    devices = [(model, dict(values)) for model, values in kinds]
    nominal, longer, seeded = measured_sigmas(folder, header, devices, vdd, jobs)
    sigma = {}
    print(f"\n{corner}: single devices, 40 seeds against the kit's constants")
    for index, (model, values) in enumerate(devices):
        if "res_high_po" in model:
            body = (longer[index] - nominal[index]) * (values["l"] + 0.247)
            kit = resistor_sigma(nominal[index] - body, body, values["l"])
            measured = seeded[index] / nominal[index]
            unit, scale = "%", 100
        elif "cap_mim" in model:
            kit = cap_sigma(values["w"], values["l"], edge)
            measured = seeded[index] / nominal[index]
            unit, scale = "%", 100
        else:
            kit = threshold_sigma(model, values["w"], values["l"])
            measured = seeded[index]
            unit, scale = "mV", 1000
        sigma[kinds[index]] = kit
        print(f"  {model.split('__')[1]} {values}: kit {kit * scale:.3f} {unit}, seeds {measured * scale:.3f} {unit}")

    # offset of every group at both signs
    runs = [("nominal", None, None, None, None)]
    for group, subckt, instance, group_devices in GROUPS:
        line = lines[(group, group_devices[0])]
        model, values = sizes(line)
        spread = sigma[(model, tuple(sorted(values.items())))] * (math.sqrt(2) if len(group_devices) == 2 else 1)
        if "res_high_po" in model:
            index = kinds.index((model, tuple(sorted(values.items()))))
            change = spread * nominal[index] / (longer[index] - nominal[index])
        elif "cap_mim" in model:
            change = spread * (values["w"] + edge)
        else:
            change = spread
        for sign in (1, -1):
            runs.append((f"{group_devices[0]}_{'plus' if sign > 0 else 'minus'}", group, subckt, instance,
                         (line, perturbed(line, sign * change))))

    def run(item):
        name, _, subckt, instance, edit = item
        if edit is None:
            return offset(folder, name, deck, cells)
        text, changed = scratch_deck(deck, cells, subckt, instance, *edit)
        return offset(folder, name, text, changed)

    with ThreadPoolExecutor(jobs) as pool:
        offsets = list(pool.map(run, runs))
    shifts = {}
    for (name, group, *_), value in zip(runs[1:], offsets[1:]):
        shifts.setdefault(group, [None, None])[0 if name.endswith("plus") else 1] = value
    rows, total, largest = breakdown(offsets[0], {group: tuple(pair) for group, pair in shifts.items()})

    print(f"\n{corner}: nominal offset {offsets[0]:.4f} mV")
    print("| Group | Term, mV | Even part, mV | Share |")
    print("|---|---|---|---|")
    for group, term, even, share in rows:
        print(f"| {group} | {term:.3f} | {even:+.3f} | {100 * share:.1f} % |")
    print(f"| root-sum-square | {total:.3f} | | |")
    print(f"largest: {largest}")
    return rows, total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()
    for corner in args.corner or ["tt", "fs_hot"]:
        study(corner, args.jobs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
