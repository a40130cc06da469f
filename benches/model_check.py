"""Checks the real-number read model against the transistors on one die, at one corner and sample.

Both decks hold benches/model_check_path.spice, whose sense slice is the first instance that
draws mismatch, so the seed is the same die in each. The first deck gives the model's parameters
(a read of 0, the offset search on column 1 and the preamplifier's noise). The model then reads
a 1 in Icarus and a million random words at the specification's 25 mV split, and the second
deck reads the same 1 on the transistors, from the clock edge to q.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from meas import model_check as check  # noqa: E402
from slice_offset import amplifier_prefix  # noqa: E402

INCLUDES = ("model_check_path.spice", "model_check_stimulus.spice")
MODEL = [ROOT / "model" / "fagus_model.sv", ROOT / "model" / "fagus_model_tb.sv"]
RECORD_READS = 1_000_000
RECORD_SPLIT_MV = 25.0
FAILED = "model_check: a measurement"


def amplifier_names(text, prefix):
    """The decks probe the amplifier by its schematic names; an extracted slice names them flat."""
    return re.sub(r"\bxslice\.xsa\.(\w+)", lambda match: f"xslice.{prefix}{match[1]}", text)


def deck(template, header, netlist, folder, prefix):
    lines = template.splitlines()
    for name in INCLUDES:
        line = f".include benches/{name}"
        if line not in lines:
            raise check.ModelCheckError(f"the deck holds no {line!r}")
        lines[lines.index(line)] = f'.include "{folder / name}"'
    text = "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]) + "\n"
    return amplifier_names(text, prefix)


def run(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode:
        sys.exit(f"model_check: {' '.join(map(str, command))} failed; see {folder / log}")
    return done.stdout


def spice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    printed = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")
    if FAILED in printed:
        sys.exit(f"model_check: a measurement of {name}.sp failed; see {folder / (name + '.log')}")
    return printed


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    supply = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    prefix = amplifier_prefix(netlist.read_text())
    for name in INCLUDES:
        (folder / name).write_text(amplifier_names((ROOT / "benches" / name).read_text(), prefix))

    try:
        # parameters
        printed = spice(folder, "params", deck((ROOT / "benches/model_check_params.sp").read_text(),
                                               header, netlist, folder, prefix))
        read0 = check.figures(printed, "read0", check.READ0)
        runs = check.trims(printed)
        noise = check.figures(printed, "noise", check.NOISE)
        if noise["tail_enable_v"] < supply / 2:
            raise check.ModelCheckError("the tails were off in the amplifying noise run")
        values = check.parameters(read0, runs, noise, supply, seed + 1)
        check.write_parameters(folder / "model.params", values)
        check.write_parameters(folder / "record.params", {**values, "split_mv": RECORD_SPLIT_MV})

        # model
        run(["iverilog", "-g2012", "-o", "model.vvp", *map(str, MODEL)], folder, "iverilog.log")
        model = check.figures(run(["vvp", "-n", "model.vvp", "+model_params=model.params"], folder, "model.log"),
                              "model", check.MODEL)
        counts, spread = check.record(run(["vvp", "-n", "model.vvp", "+model_params=record.params",
                                           f"+record={RECORD_READS}"], folder, "record.log"))
        if counts["reads"] != RECORD_READS or counts["split_mv"] != RECORD_SPLIT_MV:
            raise check.ModelCheckError("the record ran other reads or another split than asked")

        # transistors
        read1 = check.figures(spice(folder, "read", deck((ROOT / "benches/model_check_read.sp").read_text(),
                                                         header, netlist, folder, prefix)),
                              "read1", check.READ1)
        prints = [read0["fingerprint_mv"], *(trim["fingerprint_mv"] for trim in runs), read1["fingerprint_mv"]]
        spread_mv = check.fingerprint_spread(prints)
        split_1e6 = check.split_for_rate(spread)
        access_error = check.error_pct(model["access_ns"], read1["access_ns"])
        sae_error = check.error_pct(model["sae_to_q_ns"], read1["sae_to_q_ns"])
    except check.ModelCheckError as error:
        sys.exit(f"model_check at {corner}: {error}")

    figures = {
        "access_error_pct": access_error,
        "sae_to_q_error_pct": sae_error,
        "failure_rate": counts["failures"] / counts["reads"],
        "split_1e6_mv": split_1e6,
        "model_access_ns": model["access_ns"],
        "transistor_access_ns": read1["access_ns"],
        "model_sae_to_q_ns": model["sae_to_q_ns"],
        "transistor_sae_to_q_ns": read1["sae_to_q_ns"],
        "model_split_mv": model["split_mv"],
        "transistor_split_mv": read1["split_mv"],
        "fingerprint_mv": read1["fingerprint_mv"],
        "fingerprint_spread_mv": spread_mv,
        "offset_mv": values["offset_mv_0"],
        "noise_mv": values["noise_mv"],
        "preamp_gain": values["preamp_gain"],
        "regen_tau_ps": values["regen_tau_ns"] * 1e3,
        "latch_ns": values["latch_ns"],
        "sae_driver_ns": values["sae_driver_ns"],
        "record_reads": counts["reads"],
        "record_failures": counts["failures"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if spread_mv > check.FINGERPRINT_SPREAD_MV:
        sys.exit(f"model_check at {corner}: die fingerprints differ by {spread_mv:.4f} mV, "
                 f"more than {check.FINGERPRINT_SPREAD_MV} mV, so the runs are not one die")


if __name__ == "__main__":
    main()
