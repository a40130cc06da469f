import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SOURCES = [ROOT / "model" / "fagus_model.sv", ROOT / "model" / "fagus_model_tb.sv"]

# the hand case: 10 uA for 0.2 ns into 1000 fF is a 2 mV split, which the preamplifier's gain of 2
# makes 4 mV, so the latch regenerates for 0.1 ns x ln(1.8 V / 4 mV) after its 0.2 ns delay
SPLIT_MV = 2.0
LATCH_NS = 0.1 * math.log(1.8 / (2 * SPLIT_MV * 1e-3))
SAE_TO_Q_NS = 0.2 + LATCH_NS + 0.3
ACCESS_NS = 2.0 + 1.4 + 0.1 + SAE_TO_Q_NS


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *map(str, SOURCES)], check=True)
    return folder


def params(folder, **changes):
    lines = (CASES / "model_hand.params").read_text().splitlines()
    values = dict(line.split() for line in lines)
    values.update({name: str(value) for name, value in changes.items()})
    path = folder / "case.params"
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return path


def simulate(folder, path, *plusargs):
    done = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+model_params={path}", *plusargs],
                          capture_output=True, text=True)
    return done.stdout + done.stderr


def figure(text, name):
    found = re.search(rf"(?m)^model {name} = (\S+)$", text)
    assert found, text
    return float(found[1])


def test_read_timing_by_hand(bench):
    text = simulate(bench, params(bench))
    assert figure(text, "split_mv") == pytest.approx(SPLIT_MV, rel=1e-3)
    assert figure(text, "sae_to_q_ns") == pytest.approx(SAE_TO_Q_NS, abs=0.01)
    assert figure(text, "access_ns") == pytest.approx(ACCESS_NS, abs=0.01)


@pytest.mark.parametrize("scale", [0, 2])
def test_latch_term_zeroed_or_doubled_is_caught(bench, scale):
    text = simulate(bench, params(bench, regen_tau_ns=0.1 * scale))
    assert abs(figure(text, "sae_to_q_ns") - SAE_TO_Q_NS) > 0.3


def test_slower_latch_for_a_smaller_split(bench):
    text = simulate(bench, params(bench, window_ns=0.02))
    assert figure(text, "split_mv") == pytest.approx(0.2, rel=1e-3)
    assert figure(text, "sae_to_q_ns") == pytest.approx(SAE_TO_Q_NS + 0.1 * math.log(10), abs=0.01)


def test_leakage_erodes_the_split(bench):
    # 0.5 uA from the word line's rise at S + 1.9 ns to sense enable at S + 3.5 ns takes 0.8 fC
    text = simulate(bench, params(bench, leak_current_ua=0.5))
    assert figure(text, "split_mv") == pytest.approx(SPLIT_MV - 0.8, rel=1e-3)


def test_offset_past_the_split_reads_wrong(bench):
    text = simulate(bench, params(bench, offset_mv_0=2.5))
    assert "q[0] is 0 after reading 1" in text


def test_offset_inside_the_split_reads_right(bench):
    text = simulate(bench, params(bench, offset_mv_0=1.5))
    assert figure(text, "latch_input_mv") == pytest.approx(0.5, rel=1e-3)


def test_early_sense_enable_reads_no_split(bench):
    text = simulate(bench, params(bench, offset_mv_0=0.5), "+sae_early")
    assert "q[0] is 0 after reading 1" in text
    text = simulate(bench, params(bench, offset_mv_0=-0.5), "+sae_early")
    assert figure(text, "split_mv") == 0
    assert figure(text, "sae_ns") == pytest.approx(1.5, abs=1e-3)
    assert figure(text, "sae_to_q_ns") == pytest.approx(0.5 + 0.1 * math.log(1.8 / 1e-3), abs=0.01)


def test_short_auto_zero_leaves_q_unknown(bench):
    text = simulate(bench, params(bench, autozero_ns=2.5))
    assert "q[0] is x after reading 1" in text


def test_record_spread(bench):
    path = params(bench, split_mv=25, noise_mv=1.5, offset_mv_0=2, offset_mv_2=-3)
    text = simulate(bench, path, "+record=20000")
    spread = {int(bit): (float(mean), float(sigma)) for bit, mean, sigma in
              re.findall(r"(?m)^record bit (\d) mean_mv = (\S+) sigma_mv = (\S+)$", text)}
    assert spread[0][0] == pytest.approx(-2, abs=0.05)
    assert spread[1][0] == pytest.approx(0, abs=0.05)
    assert spread[2][0] == pytest.approx(3, abs=0.05)
    assert all(sigma == pytest.approx(1.5, rel=0.03) for _, sigma in spread.values())
    assert "record failures = 0" in text


def test_record_failures_when_the_offset_passes_the_split(bench):
    text = simulate(bench, params(bench, split_mv=25, noise_mv=1, offset_mv_3=25), "+record=4000")
    failures = int(re.search(r"(?m)^record failures = (\d+)$", text)[1])
    # bit 3 fails in about half the reads of a 1
    assert 700 < failures < 1300


@pytest.mark.parametrize("case", ["model_garbled.params", "model_unknown.params", "no_such.params"])
def test_bad_parameter_file_fails(bench, case):
    text = simulate(bench, CASES / case)
    assert "fagus_model:" in text and "model access_ns" not in text
