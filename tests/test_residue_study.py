import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("residue_study", Path(__file__).parents[1] / "scripts" / "residue_study.py")
residue_study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(residue_study)

CASES = Path(__file__).parent / "cases"


def test_threshold_sigma_of_kit_sizes():
    assert residue_study.threshold_sigma("sky130_fd_pr__nfet_01v8", 4, 0.3) == pytest.approx(3.962e-3, rel=1e-3)
    assert residue_study.threshold_sigma("sky130_fd_pr__pfet_01v8", 2, 0.15) == pytest.approx(10.692e-3, rel=1e-3)
    with pytest.raises(ValueError):
        residue_study.threshold_sigma("sky130_fd_pr__res_high_po_0p35", 0.35, 55)


def test_passive_sigmas():
    assert residue_study.cap_sigma(4.16, 4.16, 0.15) == pytest.approx(1.0905e-3, rel=1e-3)
    assert residue_study.resistor_sigma(715, 54970, 55) == pytest.approx(4.833e-3, rel=2e-3)


def test_figure_reads_one_line():
    text = "No. of Data Rows : 265\noffset_mv = -0.8125\nrusage\n"
    assert residue_study.figure(text, "offset_mv") == pytest.approx(-0.8125)


@pytest.mark.parametrize("text", [
    "No. of Data Rows : 265\n",
    "offset_mv = 0.5\noffset_mv = 0.6\n",
    "offset_mv = nan\n",
    "offset_mv = 0.5\na measurement failed or a trim search did not bracket the flip\n",
])
def test_figure_missing_or_failed(text):
    with pytest.raises(ValueError):
        residue_study.figure(text, "offset_mv")


def test_figure_garbled_log():
    with pytest.raises(ValueError):
        residue_study.figure((CASES / "residue_garbled.log").read_text(), "offset_mv")


@pytest.mark.parametrize("order", [["small", "large"], ["large", "small"]])
def test_breakdown_terms_and_largest(order):
    shifts = {"small": (1.3, -0.7), "large": (-1.9, 2.1)}
    rows, total, largest = residue_study.breakdown(0.1, {group: shifts[group] for group in order})
    found = {group: (term, even, share) for group, term, even, share in rows}
    assert found["small"] == pytest.approx((1.0, 0.2, 0.2))
    assert found["large"] == pytest.approx((2.0, 0.0, 0.8))
    assert total == pytest.approx(5 ** 0.5)
    assert largest == "large"


def test_breakdown_empty():
    with pytest.raises(ValueError):
        residue_study.breakdown(0.0, {})


def test_perturbed_lines():
    gate = residue_study.perturbed("xm1 out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3", 0.0056)
    assert gate == ["xm1 out_n residue_gate tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3",
                    "vresidue residue_gate in_p 0.0056"]
    resistor = residue_study.perturbed("xrln vdd out_n vss sky130_fd_pr__res_high_po_0p35 l=55", -0.5)
    assert resistor == ["xrln vdd out_n vss sky130_fd_pr__res_high_po_0p35 l=54.5"]
    cap = residue_study.perturbed("xcp in_p plate_p sky130_fd_pr__cap_mim_m3_1 w=4.16 l=4.16", 0.01)
    assert cap == ["xcp in_p plate_p sky130_fd_pr__cap_mim_m3_1 w=4.17 l=4.16"]


def test_search_deck_needs_its_search():
    with pytest.raises(ValueError):
        residue_study.search_deck("title\n.control\nset lo = -0.04\n.endc\n", 0.016, 12)
