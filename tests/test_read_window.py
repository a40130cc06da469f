import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "gen_read_window", Path(__file__).parents[1] / "scripts" / "gen_read_window.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)

LOG = """normal_split_mv = 2.0e+02
rise_10 = 1.1000e-08
rise_50 = 1.1080e-08
rise_90 = 1.1200e-08
fall_90 = 1.1400e-08
fall_50 = 1.1450e-08
fall_10 = 1.1500e-08
sae_half = 1.2500e-08
"""


def test_window_in_ps_before_sense_enable():
    row = gen.window(LOG)
    assert row["rise_10"] == pytest.approx(-1500.0)
    assert row["rise_50"] == pytest.approx(-1420.0)
    assert row["fall_10"] == pytest.approx(-1000.0)


def test_window_swapped_edges_fail():
    swapped = LOG.replace("fall_90 = 1.1400e-08", "fall_90 = 1.1600e-08")
    with pytest.raises(ValueError):
        gen.window(swapped)


def test_window_missing_crossing_fails():
    with pytest.raises(ValueError, match="sae_half"):
        gen.window(LOG.replace("sae_half", "sae_other"))


def test_crossings_follow_the_whole_tran_line():
    deck = "title\noption trtol=1\ntran 10p 18n 0 300p\nlet x = 1\n"
    lines = gen.crossings(deck, 1.8).splitlines()
    assert lines[2] == "tran 10p 18n 0 300p"
    assert lines[3].startswith("meas tran rise_10 when v(wl0)=0.1800 rise=1")
    assert lines[-1] == "let x = 1"


def test_crossings_without_tran_fail():
    with pytest.raises(ValueError):
        gen.crossings("title\nop\n", 1.8)
