import numpy as np
import pytest

from meas import seq_power

PERIOD = 2e-9
VDD = 1.8


def ramp(time, moments, rising_first, edge=100e-12):
    """A 0 to VDD signal toggling at each moment with a linear edge, starting low if rising_first."""
    level = np.zeros_like(time) if rising_first else np.full_like(time, VDD)
    for count, moment in enumerate(moments):
        rise = (count % 2 == 0) == rising_first
        share = np.clip((time - moment) / edge + 0.5, 0, 1)
        level = level + (share * VDD if rise else -share * VDD)
    return np.clip(level, 0, VDD)


def clock(time):
    rises = np.arange(1e-9, time[-1], PERIOD)
    return ramp(time, sorted(list(rises) + list(rises + PERIOD / 2)), True)


TIME = np.linspace(0, 20e-9, 40001)


def test_rise_and_fall_delays_are_told_apart():
    # rises 0.9 ns after the edge at 3 ns, falls 1.3 ns after the edge at 7 ns
    output = ramp(TIME, [3.9e-9, 8.3e-9], True)
    rise, fall = seq_power.output_delays(TIME, clock(TIME), output, VDD / 2, 2e-9, PERIOD)
    assert rise == pytest.approx(0.9e-9, abs=5e-12)
    assert fall == pytest.approx(1.3e-9, abs=5e-12)


def test_worst_of_unequal_delays_in_either_order():
    for moments in ([3.5e-9, 8.3e-9, 11.9e-9, 16.4e-9], [3.9e-9, 8.4e-9, 11.5e-9, 16.3e-9]):
        rise, fall = seq_power.output_delays(TIME, clock(TIME), ramp(TIME, moments, True), VDD / 2, 2e-9, PERIOD)
        assert rise == pytest.approx(0.9e-9, abs=5e-12)
        assert fall == pytest.approx(1.4e-9, abs=5e-12)


def test_output_that_never_falls_fails():
    with pytest.raises(seq_power.SeqPowerError):
        seq_power.output_delays(TIME, clock(TIME), ramp(TIME, [3.9e-9], True), VDD / 2, 2e-9, PERIOD)


def test_move_without_a_clock_edge_fails():
    # a fall 2.5 ns after the last clock rise cannot be that edge's output
    stopped = np.where(TIME < 8e-9, clock(TIME), 0.0)
    output = ramp(TIME, [3.9e-9, 11.5e-9], True)
    with pytest.raises(seq_power.SeqPowerError):
        seq_power.output_delays(TIME, stopped, output, VDD / 2, 2e-9, PERIOD)


def test_frame_energy_of_a_known_charge():
    # 10 uA drawn for 8 ns at 1.8 V is 144 fJ; ngspice reports it as a negative current
    current = np.where((TIME > 4e-9) & (TIME < 12e-9), -10e-6, 0.0)
    energy = seq_power.frame_energy(TIME, current, VDD, 2e-9, 14e-9)
    assert energy == pytest.approx(144e-15, rel=1e-3)


def test_energy_of_the_wrong_sign_fails():
    current = np.full_like(TIME, 10e-6)
    with pytest.raises(seq_power.SeqPowerError):
        seq_power.frame_energy(TIME, current, VDD, 2e-9, 14e-9)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "seq_power.txt"
    table.write_text("time v(clk) v(rdy)\n0 0 0\n1e-9 0.9 oops\n")
    with pytest.raises(seq_power.SeqPowerError):
        seq_power.read_run(table, ["time", "v(clk)", "v(rdy)"])


def test_missing_column_fails(tmp_path):
    table = tmp_path / "seq_power.txt"
    table.write_text("time v(clk)\n0 0\n1e-9 0.9\n2e-9 1.8\n")
    with pytest.raises(seq_power.SeqPowerError):
        seq_power.read_run(table, ["time", "v(clk)", "v(rdy)"])
