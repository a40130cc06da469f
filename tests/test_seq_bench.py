import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "seq_bench.sv"
SEQUENCER = ROOT / "rtl" / "fagus_seq.sv"
MODEL = ROOT / "model" / "fagus_model.sv"
OPERATIONS = int(re.search(r"OPERATIONS\s*=\s*(\d+);", BENCH.read_text())[1])


def inner(source, module, folder):
    """A copy of a block renamed to MODULE_inner, for a case file that wraps it under its own name."""
    text, count = re.subn(rf"\bmodule {module}\b", f"module {module}_inner", source.read_text())
    assert count == 1
    path = folder / f"{module}_inner.sv"
    path.write_text(text)
    return path


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match:
            found[match[1]] = int(match[2])
    if "failures" not in found or "reset_unknowns" not in found:
        raise ValueError("the bench printed no failures or reset_unknowns")
    return found


def run(folder, sources):
    program = folder / "seq_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "seq_bench", "-o", str(program)]
                   + [str(source) for source in sources], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    return figures(result.stdout)


def test_clean_run(tmp_path):
    found = run(tmp_path, [BENCH, SEQUENCER, MODEL])
    assert found["failures"] == 0
    assert found["reset_unknowns"] == 0
    assert found["operations"] + found["dropped_requests"] == OPERATIONS
    assert found["reads"] + found["writes"] == found["operations"]
    assert min(found["reads"], found["writes"], found["hold_checks"]) > OPERATIONS // 4
    assert found["read_checks"] + found["cut_reads"] == found["reads"]
    assert found["cut_reads"] <= found["resets"]
    assert found["sleeps"] >= 50
    assert found["resets"] >= 10
    assert found["dropped_requests"] >= 10


def test_late_sense_enable(tmp_path):
    sources = [BENCH, inner(SEQUENCER, "fagus_seq", tmp_path), CASES / "seq_sae_late.sv", MODEL]
    found = run(tmp_path, sources)
    # two wrong periods in every read frame that reset does not cut
    assert 2 * (found["reads"] - found["resets"]) <= found["phase_failures"] <= 2 * found["reads"]
    assert found["failures"] >= found["phase_failures"]
    assert found["reset_unknowns"] == 0


def test_flipped_output_bit(tmp_path):
    sources = [BENCH, SEQUENCER, inner(MODEL, "fagus_model", tmp_path), CASES / "model_q_flipped.sv"]
    found = run(tmp_path, sources)
    assert found["read_failures"] == found["read_checks"]
    assert found["hold_failures"] == found["hold_checks"]
    assert found["phase_failures"] == 0
    assert found["failures"] == found["read_checks"] + found["hold_checks"]


def test_unknown_after_reset(tmp_path):
    sources = [BENCH, inner(SEQUENCER, "fagus_seq", tmp_path), CASES / "seq_unknown_after_reset.sv", MODEL]
    found = run(tmp_path, sources)
    # the power-up reset and every reset in a frame; the unknown rdy lies
    # before the synchroniser has passed, so it counts as a failure alone
    releases = found["resets"] + 1
    assert found["reset_unknowns"] == releases
    assert found["phase_failures"] == 2 * releases


def test_missing_model_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        run(tmp_path, [BENCH, SEQUENCER, tmp_path / "fagus_model.sv"])


def test_output_without_figures_fails():
    with pytest.raises(ValueError, match="printed no failures"):
        figures("operations = 12\nreads = 6\n")
