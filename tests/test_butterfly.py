import numpy as np
import pytest

from meas import butterfly

SUPPLY = 1.6
LOW = 0.1


def step_curve(trip, width=1e-3):
    """Inverter curve falling from SUPPLY to LOW over width volts at trip."""
    inputs = np.linspace(0, SUPPLY, 3201)
    outputs = np.interp(inputs, [0, trip - width / 2, trip + width / 2, SUPPLY], [SUPPLY, SUPPLY, LOW, LOW])
    return inputs, outputs


def butterfly_of(trip_q_to_qb, trip_qb_to_q):
    q_in, qb_out = step_curve(trip_q_to_qb)
    qb_in, q_out = step_curve(trip_qb_to_q)
    return q_in, qb_out, q_out, qb_in


def write(path, q_in, qb_out, q_out, qb_in):
    np.savetxt(path, np.column_stack([q_in, qb_out, qb_in, q_out]))


def test_symmetric_square():
    # ideal steps at mid supply: each lobe spans 0.1 to 0.8 V against 0.8 to 1.6 V
    snm = butterfly.read_snm(*butterfly_of(0.8, 0.8))
    assert snm == pytest.approx(0.7, abs=3e-3)


@pytest.mark.parametrize("trips, lobes", [((0.7, 0.8), (0.6, 0.7)), ((0.8, 0.7), (0.7, 0.6))])
def test_smaller_lobe_wins_in_both_orders(trips, lobes):
    upper_left, lower_right = butterfly.lobe_squares(*butterfly_of(*trips))
    assert upper_left == pytest.approx(lobes[0], abs=3e-3)
    assert lower_right == pytest.approx(lobes[1], abs=3e-3)
    assert butterfly.read_snm(*butterfly_of(*trips)) == pytest.approx(0.6, abs=3e-3)


def test_monostable_cell_has_no_margin():
    # the first curve trips below the read low level of the second, so one lobe is gone
    assert butterfly.read_snm(*butterfly_of(0.05, 0.8)) < 0


def test_file_round_trip(tmp_path, capsys):
    path = tmp_path / "butterfly.txt"
    write(path, *butterfly_of(0.7, 0.8))
    assert butterfly.main(["butterfly", str(path)]) == 0
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "rsnm_mv"
    assert float(value) == pytest.approx(600, abs=3)


@pytest.mark.parametrize("path", ["tests/cases/butterfly_missing.txt", "tests/cases/butterfly_garbled.txt"])
def test_bad_input_fails_without_figure(path, capsys):
    assert butterfly.main(["butterfly", path]) != 0
    assert "=" not in capsys.readouterr().out


def test_truncated_sweep_fails(tmp_path):
    path = tmp_path / "butterfly.txt"
    write(path, *(column[:5] for column in butterfly_of(0.8, 0.8)))
    with pytest.raises(butterfly.ButterflyError):
        butterfly.read_snm(*butterfly.read_curves(path))


def test_lobes_split_at_off_centre_crossing():
    # both trips low, so the metastable point sits off the diagonal
    upper_left, lower_right = butterfly.lobe_squares(*butterfly_of(0.5, 0.6))
    assert upper_left == pytest.approx(0.4, abs=3e-3)
    assert lower_right == pytest.approx(0.5, abs=3e-3)
