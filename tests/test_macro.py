import numpy as np
import pytest

from meas import macro
from meas.macro import Operation, measure, read_operations
from meas.waves import WaveError, read_table

VDD = 1.8
STEP = 10e-12


def clock(time):
    """Rising through half the supply at 1 ns and every 2 ns after, with 100 ps edges."""
    phase = (time - 1e-9) % 2e-9
    rise = np.clip(phase / 100e-12 + 0.5, 0, 1)
    fall = np.clip((phase - 1e-9) / 100e-12 + 0.5, 0, 1)
    return VDD * np.where(phase < 1.5e-9, rise - fall, np.clip((phase - 2e-9) / 100e-12 + 0.5, 0, 1))


def output(time, changes):
    """A logic output starting low that toggles at the given times, with 50 ps edges."""
    signal = np.zeros_like(time)
    level = 0.0
    for at in changes:
        target = VDD - level
        ramp = np.clip((time - at) / 50e-12 + 0.5, 0, 1)
        signal = np.where(time >= at - 25e-12, level + (target - level) * ramp, signal)
        level = target
    return signal


def table(delays, current=-1e-3, skew=None):
    """Two reads, all bits rising at the first and falling at the second, each after its delay."""
    time = np.arange(0, 40e-9, STEP)
    table = {"time": time, "v(clk)": clock(time), "v(vdd_core)": np.full_like(time, VDD),
             "i(vcore)": np.full_like(time, current)}
    for bit in range(4):
        changes = [9e-9 + delays[0], 17e-9 + delays[1]]
        if skew is not None and bit == skew[0]:
            changes = [changes[0] + skew[1], changes[1]]
        table[f"v(q{bit})"] = output(time, changes)
    return table


OPS = [Operation(0, "write", 0, 15, "march", 1.0), Operation(1, "read", 0, 15, "march", 9.0),
       Operation(2, "read", 1, 0, "march", 17.0)]


def test_known_delay_and_energy():
    result = measure(table([3.0e-9, 3.0e-9]), OPS)
    assert result.bits_correct == 8
    assert result.access_ns == pytest.approx(3.0, abs=0.02)
    assert result.energy_pj == pytest.approx(14.4, rel=0.01)
    assert result.reads == 2


def test_energy_scales_with_current():
    assert measure(table([3.0e-9, 3.0e-9], current=-2e-3), OPS).energy_pj == pytest.approx(28.8, rel=0.01)


@pytest.mark.parametrize("delays", [[3.0e-9, 4.2e-9], [4.2e-9, 3.0e-9]])
def test_worst_access_in_either_order(delays):
    assert measure(table(delays), OPS).access_ns == pytest.approx(4.2, abs=0.02)


def test_edge_in_the_next_frame_is_wrong():
    # bit 2 rises 8.5 ns after its edge, inside the next read's frame
    result = measure(table([3.0e-9, 3.0e-9], skew=(2, 5.5e-9)), OPS)
    assert result.bits_correct < 8


def test_wrong_data_bit_costs_march_bits():
    ops = OPS + [Operation(3, "read", 2, 1, "bits", 25.0)]
    result = measure(table([3.0e-9, 3.0e-9]), ops)
    # all outputs stay low after 17 ns, so bit 0 of the last read is wrong
    assert result.word_errors == 1
    assert result.bits_correct == 7


def test_read_without_clock_edge_fails():
    ops = OPS + [Operation(3, "read", 2, 0, "march", 26.0)]
    with pytest.raises(WaveError):
        measure(table([3.0e-9, 3.0e-9]), ops)


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    with pytest.raises(WaveError):
        read_table(tmp_path / "absent.txt")
    with pytest.raises(WaveError):
        read_table("tests/cases/macro_garbled.txt")
    with pytest.raises(WaveError):
        read_operations("tests/cases/macro_garbled.txt")
    assert macro.main(["macro", str(tmp_path)]) == 1
    assert "bits_correct" not in capsys.readouterr().out


def test_analysis_time_from_the_run_log(tmp_path):
    assert macro.analysis_seconds("tests/cases/macro_run.log") == pytest.approx(754.5)
    with pytest.raises(WaveError):
        macro.analysis_seconds(tmp_path / "run.log")
    with pytest.raises(WaveError):
        macro.analysis_seconds("tests/cases/macro_garbled.txt")
