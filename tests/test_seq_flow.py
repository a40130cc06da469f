import json
from pathlib import Path

import pytest

from meas import seq_flow

CASE = Path(__file__).parent / "cases" / "seq_sta.log"


def make_run(folder, slacks, route_errors=0):
    """A finished run folder; slacks maps each corner to (setup, hold) in ns."""
    (folder / seq_flow.RESULTS).mkdir(parents=True)
    (folder / seq_flow.RESULTS / "6_final.v").write_text("module fagus_seq; endmodule\n")
    (folder / seq_flow.ROUTE_METRICS).parent.mkdir(parents=True)
    (folder / seq_flow.ROUTE_METRICS).write_text(json.dumps({seq_flow.ROUTE_ERRORS: route_errors}))
    for corner, (setup, hold) in slacks.items():
        text = CASE.read_text().replace("CORNER", corner).replace("SETUP", str(setup)).replace("HOLD", str(hold))
        (folder / f"sta_{corner}.log").write_text(text)
    (folder / "done").touch()
    return folder


def as_dict(folder):
    return dict(seq_flow.figures(folder))


SLACKS = {"ss_n40C_1v60": (-0.25, 0.40), "ss_100C_1v60": (0.10, 0.30), "ff_n40C_1v95": (0.80, 0.05)}


def test_worst_of_each_check_over_the_corners(tmp_path):
    found = as_dict(make_run(tmp_path, SLACKS, route_errors=3))
    assert found["setup_slack_ns"] == pytest.approx(-0.25)
    assert found["hold_slack_ns"] == pytest.approx(0.05)
    assert found["route_violations"] == 3
    assert found["setup_slack_ff_n40c_1v95_ns"] == pytest.approx(0.80)


def test_worst_is_found_in_either_order(tmp_path):
    swapped = {"ss_n40C_1v60": (0.10, 0.05), "ss_100C_1v60": (-0.25, 0.30), "ff_n40C_1v95": (0.80, 0.40)}
    found = as_dict(make_run(tmp_path, swapped))
    assert found["setup_slack_ns"] == pytest.approx(-0.25)
    assert found["hold_slack_ns"] == pytest.approx(0.05)


def test_missing_corner_fails(tmp_path):
    make_run(tmp_path, SLACKS)
    (tmp_path / "sta_ss_100C_1v60.log").unlink()
    with pytest.raises(seq_flow.FlowError):
        seq_flow.figures(tmp_path)


def test_garbled_slack_fails(tmp_path):
    make_run(tmp_path, {**SLACKS, "ff_n40C_1v95": ("nan0", 0.1)})
    with pytest.raises(seq_flow.FlowError):
        seq_flow.figures(tmp_path)


def test_log_cut_short_fails(tmp_path):
    make_run(tmp_path, SLACKS)
    log = tmp_path / "sta_ss_n40C_1v60.log"
    log.write_text(log.read_text().split("seq_sta hold_ns")[0])
    with pytest.raises(seq_flow.FlowError):
        seq_flow.figures(tmp_path)


def test_unconstrained_endpoint_fails(tmp_path):
    make_run(tmp_path, SLACKS)
    log = tmp_path / "sta_ss_n40C_1v60.log"
    log.write_text("Warning: There are 2 unconstrained endpoints.\n" + log.read_text())
    with pytest.raises(seq_flow.FlowError):
        seq_flow.figures(tmp_path)


def test_unfinished_flow_fails(tmp_path):
    make_run(tmp_path, SLACKS)
    (tmp_path / "done").unlink()
    with pytest.raises(seq_flow.FlowError):
        seq_flow.figures(tmp_path)


def test_missing_route_count_fails(tmp_path):
    make_run(tmp_path, SLACKS)
    (tmp_path / seq_flow.ROUTE_METRICS).write_text("{}")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.figures(tmp_path)


def test_main_prints_name_value_lines(tmp_path, capsys):
    make_run(tmp_path, SLACKS)
    assert seq_flow.main(["seq_flow", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = -0.2500" in lines
    assert "route_violations = 0" in lines
