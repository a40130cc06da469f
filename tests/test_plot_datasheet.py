import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plot_datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_offsets_in_sample_order():
    raw, stored = plot_datasheet.offsets(CASES / "plot_runs", "tt")
    assert list(raw) == [-12.25, 20.0]
    assert list(stored) == [1.5, -0.75]


def test_last_figure_of_a_log_wins(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("access_ns = 3.9\naccess_ns = 4.2\n")
    assert plot_datasheet.figure_from_log(log, "access_ns") == 4.2


def test_garbled_figure_fails():
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.figure_from_log(CASES / "plot_garbled.log", "offset_mv")


def test_missing_log_or_figure_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.figure_from_log(tmp_path / "none.log", "offset_mv")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.figure_from_log(CASES / "plot_garbled.log", "raw_offset_mv")


def test_corner_without_runs_fails():
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.offsets(CASES / "plot_runs", "ss_cold")
