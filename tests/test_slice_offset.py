import importlib.util
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("slice_offset", BENCHES / "slice_offset.py")
slice_offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(slice_offset)

CASES = Path(__file__).parent / "cases"
TEMPLATE = (BENCHES / "sa_offset.sp").read_text()
DUT = (BENCHES / "slice_offset_dut.spice").read_text()


def test_prefix_schematic():
    netlist = ".subckt sense_slice a b\nxmux a b column_mux\nxsa dl dlb iso az_n sae vbias q vdd vss sense_amp\n.ends\n"
    assert slice_offset.amplifier_prefix(netlist) == "xsa."


def test_prefix_extracted():
    netlist = ".subckt sense_slice a b\nX0 xsa_in_p xsa_plate_p sky130_fd_pr__cap_mim_m3_1 l=4.16 w=4.16\n.ends\n"
    assert slice_offset.amplifier_prefix(netlist) == "xsa_"


def test_prefix_garbled():
    with pytest.raises(ValueError):
        slice_offset.amplifier_prefix((CASES / "slice_garbled.spice").read_text())
    with pytest.raises(ValueError):
        slice_offset.amplifier_prefix("")


def test_deck_renames_and_drops_raw_search():
    text = slice_offset.slice_deck(TEMPLATE, DUT, "xsa_")
    assert "sense_slice" in text and " sense_amp" not in text
    assert "v(xdut.xsa_in_p)" in text and "v(xdut.in_p)" not in text
    assert ".ic v(xdut.xsa_s_a)" in text
    assert "v(xdut.dl) - v(xdut.dlb)" in text
    assert "raw_offset_mv" not in text and "azhold = 1" not in text
    assert "offset_mv" in text
    assert "at=14.1n" in text and "at=13.1n" not in text and "13.2n" not in text


def test_deck_schematic_names():
    text = slice_offset.slice_deck(TEMPLATE, DUT, "xsa.")
    assert "v(xdut.xsa.gate_az)" in text and "xsa_" not in text


def test_deck_without_markers_fails():
    with pytest.raises(ValueError):
        slice_offset.slice_deck(TEMPLATE.replace("* amplifier under test", "* amplifier"), DUT, "xsa_")
    with pytest.raises(ValueError):
        slice_offset.slice_deck(TEMPLATE.replace("13.1n", "13.3n"), DUT, "xsa_")


def test_before_end():
    assert slice_offset.before_end("a\n.end\n", ["b", "c"]) == "a\nb\nc\n.end\n"
    with pytest.raises(ValueError):
        slice_offset.before_end("a\n", ["b"])
