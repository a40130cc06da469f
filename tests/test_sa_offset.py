import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("sa_offset", Path(__file__).parents[1] / "benches" / "sa_offset.py")
sa_offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sa_offset)

CASES = Path(__file__).parent / "cases"
TABLE = """# typed for the test
corner,rise_10,rise_50,rise_90,fall_90,fall_50,fall_10
tt,-1420,-1342,-1214,-1051,-994,-941
ss_cold,-1080,-979,-825,-503,-445,-394
"""
TEMPLATE = """offset deck
.param split=0
.param wl_r10=-1p wl_r50=-1p wl_r90=-1p wl_f90=-1p wl_f50=-1p wl_f10=-1p
.end
"""


def test_window_picks_its_corner():
    times = sa_offset.window(TABLE, "ss_cold")
    assert times["wl_r50"] == -979
    assert times["wl_f50"] == -445
    assert sa_offset.window(TABLE, "tt")["wl_r50"] == -1342


def test_window_unknown_corner():
    with pytest.raises(ValueError):
        sa_offset.window(TABLE, "ff_hot")


def test_window_garbled():
    with pytest.raises(ValueError):
        sa_offset.window((CASES / "read_window_garbled.csv").read_text(), "tt")


def test_window_swapped_edges():
    swapped = TABLE.replace("-503,-445,-394", "-394,-445,-503")
    with pytest.raises(ValueError):
        sa_offset.window(swapped, "ss_cold")


def test_window_after_sense_enable():
    late = TABLE.replace("-1420,-1342,-1214,-1051,-994,-941", "100,200,300,400,500,600")
    with pytest.raises(ValueError):
        sa_offset.window(late, "tt")


def test_deck_puts_corner_window_after_models():
    text = sa_offset.deck(TEMPLATE, "/run/header.spice", "/run/cells.spice", sa_offset.window(TABLE, "ss_cold"))
    lines = text.splitlines()
    assert lines[0] == "offset deck"
    assert lines[1] == '.include "/run/header.spice"'
    assert lines[2] == '.include "/run/cells.spice"'
    assert ".param wl_r10=-1080p wl_r50=-979p wl_r90=-825p wl_f90=-503p wl_f50=-445p wl_f10=-394p" in lines
    assert "-1p" not in text


def test_deck_without_window_line():
    with pytest.raises(ValueError):
        sa_offset.deck("offset deck\n.end\n", "h", "n", sa_offset.window(TABLE, "tt"))
