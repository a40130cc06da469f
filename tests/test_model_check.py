import math
import sys
from pathlib import Path

import pytest

from meas import model_check as check

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import model_check as bench  # noqa: E402

PARAMS = (CASES / "model_check_params.log").read_text()


def run(inject, split, one, decision=0.4, q_rise=-1.0, out=None, inside=None):
    return {"inject": inject, "fingerprint_mv": 1.0, "split_mv": split, "in_mv": inside or 0.6 * split,
            "out_mv": out or 3.5 * split, "one": one, "decision_ns": decision, "q_rise_ns": q_rise}


def test_figures_and_runs_of_a_parameter_log():
    read0 = check.figures(PARAMS, "read0", check.READ0)
    assert read0["split_mv"] == -180.862
    runs = check.trims(PARAMS)
    assert len(runs) == 9 and runs[8]["inject"] == 0.4 and runs[8]["one"] == 1
    assert check.figures(PARAMS, "noise", check.NOISE)["amplifying_uv"] == 2167.17


def test_figures_of_a_read_log():
    read1 = check.figures((CASES / "model_check_read.log").read_text(), "read1", check.READ1)
    assert read1["access_ns"] == pytest.approx(read1["sae_ns"] + read1["sae_to_q_ns"], abs=1e-4)
    assert read1["split_mv"] > 0


def test_garbled_log_fails():
    text = (CASES / "model_check_garbled.log").read_text()
    with pytest.raises(check.ModelCheckError):
        check.figures(text, "read0", check.READ0)
    with pytest.raises(check.ModelCheckError):
        check.trims(text)
    with pytest.raises(check.ModelCheckError):
        check.figures("", "read1", check.READ1)
    with pytest.raises(check.ModelCheckError):
        check.figures("read1 split_mv = 1\nread1 split_mv = 2\n", "read1", ("split_mv",))


def test_offset_of_the_parameter_log():
    flip, width = check.offset(check.trims(PARAMS))
    assert flip == pytest.approx((-4.25313 - 3.77473) / 2)
    assert width == pytest.approx(0.4784)


def test_offset_in_either_order_and_sign():
    runs = [run(0.0, -1.0, 0), run(0.2, 30.0, 1), run(0.1, 12.0, 1), run(0.05, 2.0, 1), run(0.025, 0.5, 0)]
    assert check.offset(runs)[0] == pytest.approx(1.25)
    assert check.offset(list(reversed(runs)))[0] == pytest.approx(1.25)
    mirrored = [run(-r["inject"], -r["split_mv"], 1 - r["one"]) for r in runs]
    assert check.offset(mirrored)[0] == pytest.approx(-1.25)


def test_offset_without_a_bracket_fails():
    with pytest.raises(check.ModelCheckError):
        check.offset([run(0.0, -1.0, 0), run(0.2, 30.0, 0)])
    with pytest.raises(check.ModelCheckError):
        check.offset([run(0.0, -1.0, 1), run(0.2, 30.0, 0)])


@pytest.mark.parametrize("tau", [0.02, 0.04, 0.08])
def test_regeneration_recovers_tau_and_delay(tau):
    gain, supply, flip = 3.5, 1.8, -2.0
    runs = []
    for step, distance in enumerate([40.0, 20.0, 8.0, 3.0, 1.5, 0.3]):
        decision = 0.25 + tau * math.log(supply / (gain * 1e-3 * distance))
        runs.append(run(step, flip + distance, 1, decision))
    fitted_tau, latch = check.regeneration(runs, flip, gain, supply)
    assert fitted_tau == pytest.approx(tau, rel=1e-6)
    assert latch == pytest.approx(0.25, rel=1e-6)


def test_regeneration_needs_slower_decisions_near_the_flip():
    runs = [run(0, 10.0, 1, 0.3), run(1, 5.0, 1, 0.3), run(2, 2.0, 1, 0.3)]
    with pytest.raises(check.ModelCheckError):
        check.regeneration(runs, 0.0, 3.0, 1.8)
    with pytest.raises(check.ModelCheckError):
        check.regeneration(runs[:2], 0.0, 3.0, 1.8)


def test_parameters_of_the_parameter_log():
    values = check.parameters(check.figures(PARAMS, "read0", check.READ0), check.trims(PARAMS),
                              check.figures(PARAMS, "noise", check.NOISE), 1.8, 2)
    assert values["cell_current_ua"] == pytest.approx(12.5072 / 0.344173)
    assert values["leak_current_ua"] == pytest.approx(0.805212 / 1.33747)
    assert values["bitline_cap_ff"] == pytest.approx(1e3 * (12.5072 - 0.805212) / 180.862)
    # the split that the model makes of them is the read's own
    split = (values["cell_current_ua"] * values["window_ns"] - values["leak_current_ua"] * 1.33747) \
        / values["bitline_cap_ff"] * 1e3
    assert split == pytest.approx(180.862)
    assert values["q_rise_ns"] == 0.38919 and values["q_fall_ns"] == 0.293584
    assert all(values[f"offset_mv_{bit}"] == pytest.approx(-4.01393) for bit in range(4))
    assert 3.3 < values["preamp_gain"] < 3.8
    assert 0.02 < values["regen_tau_ns"] < 0.08
    assert 1.0 < values["noise_mv"] < 1.4


def test_error_and_fingerprint_spread():
    assert check.error_pct(4.6, 4.0) == pytest.approx(15.0)
    assert check.error_pct(3.4, 4.0) == pytest.approx(15.0)
    with pytest.raises(check.ModelCheckError):
        check.error_pct(1.0, 0.0)
    assert check.fingerprint_spread([1.0, 1.05, 0.98]) == pytest.approx(0.07)
    assert check.fingerprint_spread([0.98, 1.05, 1.0]) == pytest.approx(0.07)
    with pytest.raises(check.ModelCheckError):
        check.fingerprint_spread([1.0])


def test_record_of_a_log():
    counts, spread = check.record((CASES / "model_check_record.log").read_text())
    assert counts["reads"] == 1e6 and counts["failures"] == 0
    assert spread[2] == (4.01258, 1.18938)
    with pytest.raises(check.ModelCheckError):
        check.record("record reads = 10\nrecord failures = 0\nrecord wrong_bits = 0\nrecord split_mv = 25\n")


def test_failure_rate_known_answer():
    # one bit at offset 0 and sigma 1 fails at 3 sigma in 0.135% of reads; three quiet bits add nothing
    quiet = [(0.0, 1e-3)] * 3
    assert check.failure(3.0, [(0.0, 1.0), *quiet]) == pytest.approx(0.0013499, rel=1e-3)
    assert check.failure(3.0, [*quiet, (0.0, 1.0)]) == pytest.approx(0.0013499, rel=1e-3)
    # a 2 sigma offset on one side leaves only the other side's tail at 5 sigma from the split
    assert check.failure(3.0, [(2.0, 1.0), *quiet]) == pytest.approx(0.5 * (0.158655 + 2.87e-7), rel=1e-3)


def test_split_for_rate_picks_the_worst_bit_in_either_order():
    # four bits of sigma 1: each fails at 2.5e-7 per read, 5.03 sigma from the split
    assert check.split_for_rate([(0.0, 1.0)] * 4) == pytest.approx(5.03, abs=0.01)
    worst = [(4.0, 1.0), (0.0, 1.0), (0.0, 1.0), (0.0, 1.0)]
    split = check.split_for_rate(worst)
    assert split == pytest.approx(check.split_for_rate(list(reversed(worst))))
    # the worst bit alone: half its reads fail when a 4.61 sigma tail, 2e-6, passes the split
    assert split == pytest.approx(4.0 + 4.61, abs=0.01)
    assert check.split_for_rate([(0.0, 2.0)] * 4) == pytest.approx(2 * 5.03, abs=0.02)
    with pytest.raises(check.ModelCheckError):
        check.split_for_rate([(0.0, 0.0)] * 4)


def test_deck_includes_and_amplifier_names(tmp_path):
    template = (ROOT / "benches" / "model_check_read.sp").read_text()
    text = bench.deck(template, "/h.spice", "/n.spice", tmp_path, "xsa_")
    lines = text.splitlines()
    assert lines[1] == '.include "/h.spice"' and lines[2] == '.include "/n.spice"'
    assert f'.include "{tmp_path}/model_check_path.spice"' in lines
    assert "v(xslice.xsa_in_p)" in text and "xslice.xsa." not in text
    assert "xslice.xsa.in_p" in bench.deck(template, "/h.spice", "/n.spice", tmp_path, "xsa.")
    with pytest.raises(check.ModelCheckError):
        bench.deck(template.replace(".include benches/model_check_path.spice", ""), "/h", "/n", tmp_path, "xsa_")
