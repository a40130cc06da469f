import shutil

import numpy as np
import pytest

from meas import srrv

SUPPLY = 1.8


def ramp(steps, points=4000, width=0.0):
    """Cell supply falling from SUPPLY to 0 and a current with steps (voltage, new level)."""
    time = np.linspace(0, 100e-6, points)
    supply = SUPPLY * (1 - time / time[-1])
    current = 60e-6 * supply / SUPPLY + 5e-6
    for voltage, level in steps:
        share = np.clip((voltage - supply) / width + 0.5, 0, 1) if width else (supply < voltage).astype(float)
        current = current + share * (level - current)
    return time, supply, current


def nodes(supply, flip=None):
    """Node q storing 0 and node qb at the supply, exchanged below the flip supply."""
    q, qb = np.zeros_like(supply), supply.copy()
    if flip is not None:
        below = supply < flip
        q[below], qb[below] = supply[below], 0.0
    return q, qb


def write(path, time, supply, current, flip=None):
    q, qb = nodes(supply, flip)
    np.savetxt(path, np.column_stack([time, supply, time, current, time, q, time, qb]))


def test_step_down_at_known_supply():
    _, supply, current = ramp([(1.04, 0.3e-6)])
    assert srrv.find_flip(supply, current) == pytest.approx(1.04, abs=2e-3)


def test_gradual_flip_found_at_its_middle():
    _, supply, current = ramp([(0.67, 0.5e-6)], width=4e-3)
    assert srrv.find_flip(supply, current) == pytest.approx(0.67, abs=2e-3)


def test_step_up_is_not_a_flip():
    _, supply, current = ramp([(1.04, 120e-6)])
    with pytest.raises(srrv.RetentionError):
        srrv.find_flip(supply, current)


def test_step_down_wins_over_step_up():
    for steps in ([(1.2, 120e-6), (0.9, 0.3e-6)], [(1.2, 0.3e-6), (0.9, 120e-6)]):
        _, supply, current = ramp(steps)
        expected = [voltage for voltage, level in steps if level < 1e-6][0]
        assert srrv.find_flip(supply, current) == pytest.approx(expected, abs=2e-3)


def test_smooth_current_has_no_flip():
    _, supply, current = ramp([])
    with pytest.raises(srrv.RetentionError):
        srrv.find_flip(supply, current)


def test_cell_held_to_the_floor():
    _, supply, _ = ramp([])
    assert srrv.held_to_floor(supply, *nodes(supply))


def test_cell_that_flipped_above_the_floor_is_not_held():
    _, supply, _ = ramp([])
    assert not srrv.held_to_floor(supply, *nodes(supply, flip=0.3))


def test_ramp_that_stops_above_the_floor_is_not_held():
    _, supply, _ = ramp([])
    short = supply[supply > 0.2]
    assert not srrv.held_to_floor(short, *nodes(short))


def test_run_folder_with_a_cell_that_never_flips(tmp_path, capsys):
    write(tmp_path / "srrv_slow.txt", *ramp([(1.04, 0.3e-6)]), flip=1.04)
    write(tmp_path / "srrv_fast.txt", *ramp([]))
    assert srrv.main(["srrv", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(figures["srrv_slow_v"]) == pytest.approx(SUPPLY - 1.04, abs=2e-3)
    assert float(figures["srrv_fast_v"]) == pytest.approx(SUPPLY - srrv.HELD_FLOOR_V, abs=1e-9)
    assert "lower bound" in captured.err


def test_step_once_the_supply_is_gone_is_a_lower_bound(tmp_path, capsys):
    time, supply, current = ramp([(1.04, 0.3e-6)])
    # the supply stops at 0 V for a while, and the current falls only then
    time = np.concatenate([time, time[-1] + np.linspace(1e-6, 5e-6, 400)])
    supply = np.concatenate([supply, np.zeros(400)])
    current = np.concatenate([60e-6 * supply[:-400] / SUPPLY + 5e-6, np.full(400, 0.8e-6)])
    write(tmp_path / "srrv_slow.txt", *ramp([(1.04, 0.3e-6)]), flip=1.04)
    write(tmp_path / "srrv_fast.txt", time, supply, current)
    assert srrv.find_flip(supply, current) < srrv.HELD_FLOOR_V
    assert srrv.main(["srrv", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(figures["srrv_fast_v"]) == pytest.approx(SUPPLY - srrv.HELD_FLOOR_V, abs=1e-9)
    assert float(figures["srrv_slow_v"]) == pytest.approx(SUPPLY - 1.04, abs=2e-3)
    assert "lower bound" in captured.err


def test_step_below_the_floor_with_nodes_exchanged_above_fails(tmp_path, capsys):
    time, supply, _ = ramp([])
    time = np.concatenate([time, time[-1] + np.linspace(1e-6, 5e-6, 400)])
    supply = np.concatenate([supply, np.zeros(400)])
    current = np.concatenate([60e-6 * supply[:-400] / SUPPLY + 5e-6, np.full(400, 0.8e-6)])
    write(tmp_path / "srrv_slow.txt", *ramp([(1.04, 0.3e-6)]), flip=1.04)
    write(tmp_path / "srrv_fast.txt", time, supply, current, flip=0.4)
    assert srrv.main(["srrv", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out


def test_smooth_current_with_a_flip_in_the_nodes_fails(tmp_path, capsys):
    write(tmp_path / "srrv_slow.txt", *ramp([(1.04, 0.3e-6)]), flip=1.04)
    write(tmp_path / "srrv_fast.txt", *ramp([]), flip=0.5)
    assert srrv.main(["srrv", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out


def test_run_folder(tmp_path, capsys):
    write(tmp_path / "srrv_slow.txt", *ramp([(1.04, 0.3e-6)]), flip=1.04)
    write(tmp_path / "srrv_fast.txt", *ramp([(0.7, 0.3e-6)]), flip=0.7)
    assert srrv.main(["srrv", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["srrv_slow_v"]) == pytest.approx(SUPPLY - 1.04, abs=2e-3)
    assert float(figures["srrv_fast_v"]) == pytest.approx(SUPPLY - 0.7, abs=2e-3)


def test_missing_ramp_fails_without_figure(tmp_path, capsys):
    write(tmp_path / "srrv_slow.txt", *ramp([(1.04, 0.3e-6)]))
    assert srrv.main(["srrv", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out


def test_garbled_ramp_fails_without_figure(tmp_path, capsys):
    write(tmp_path / "srrv_slow.txt", *ramp([(1.04, 0.3e-6)]))
    shutil.copy("tests/cases/srrv_garbled.txt", tmp_path / "srrv_fast.txt")
    assert srrv.main(["srrv", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out
