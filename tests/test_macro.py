import numpy as np
import pytest

from meas import macro
from meas.macro import BLOCKS, Operation, measure, read_operations
from meas.waves import WaveError, read_table

VDD = 1.8
STEP = 10e-12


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


def table(delays, current=-1e-3, skew=None, currents=None):
    """Two reads, all bits rising at the first and falling at the second, each after its delay.
    The core current is drawn from the array supply unless currents gives one for each block."""
    time = np.arange(0, 40e-9, STEP)
    table = {"time": time}
    currents = currents or {"array": current}
    for block in BLOCKS:
        table[f"v(vdd_{block})"] = np.full_like(time, VDD)
        table[f"i(v{block})"] = np.full_like(time, currents.get(block, 0.0))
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


def test_energy_of_each_block():
    # 0.1 mA more on each block in turn, 1.44 pJ more in each 8 ns frame
    currents = {block: -0.1e-3 * (index + 1) for index, block in enumerate(BLOCKS)}
    result = measure(table([3.0e-9, 3.0e-9], currents=currents), OPS)
    for index, block in enumerate(BLOCKS):
        assert result.block_energy_pj[block] == pytest.approx(1.44 * (index + 1), rel=0.01)
    assert result.energy_pj == pytest.approx(1.44 * 21, rel=0.01)
    assert result.energy_pj == pytest.approx(sum(result.block_energy_pj.values()), abs=1e-9)


@pytest.mark.parametrize("block", ["phase", "bias"])
def test_block_energy_stays_with_its_supply(block):
    result = measure(table([3.0e-9, 3.0e-9], currents={block: -1e-3}), OPS)
    assert result.block_energy_pj[block] == pytest.approx(14.4, rel=0.01)
    assert result.energy_pj == pytest.approx(14.4, rel=0.01)
    assert all(result.block_energy_pj[other] == 0 for other in BLOCKS if other != block)


def test_current_into_a_supply_counts_negative():
    # a block that returns charge to its supply lowers the total
    result = measure(table([3.0e-9, 3.0e-9], currents={"array": -1e-3, "bias": 0.25e-3}), OPS)
    assert result.block_energy_pj["bias"] == pytest.approx(-3.6, rel=0.01)
    assert result.energy_pj == pytest.approx(10.8, rel=0.01)


def test_missing_supply_column_fails():
    data = table([3.0e-9, 3.0e-9])
    del data["i(vslice)"]
    with pytest.raises(WaveError, match="i\\(vslice\\)"):
        measure(data, OPS)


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


def test_read_past_the_record_fails():
    # the frame of a read sampled at 35 ns ends after the 40 ns record
    ops = OPS + [Operation(3, "read", 2, 0, "march", 35.0)]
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


def test_printed_figures(tmp_path, capsys):
    run = tmp_path / "run"
    run.mkdir()
    data = table([3.0e-9, 3.0e-9], currents={"array": -1e-3, "phase": -0.5e-3})
    names = list(data)
    np.savetxt(run / "macro_pattern.txt", np.column_stack([data[name] for name in names]),
               header=" ".join(names), comments="")
    (run / "run.log").write_text(open("tests/cases/macro_run.log").read())
    assert read_operations("tests/cases/macro_ops.csv") == OPS
    assert macro.main(["macro", str(run), "tests/cases/macro_ops.csv"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    blocks = [float(figures[f"energy_{block}_pj"]) for block in BLOCKS]
    assert float(figures["energy_pj"]) == pytest.approx(21.6, rel=0.01)
    assert float(figures["energy_phase_pj"]) == pytest.approx(7.2, rel=0.01)
    assert sum(blocks) == pytest.approx(float(figures["energy_pj"]), abs=1e-9)
    assert float(figures["cpu_minutes"]) == pytest.approx(12.6, abs=0.05)

    del data["i(vbias)"]
    names = list(data)
    np.savetxt(run / "macro_pattern.txt", np.column_stack([data[name] for name in names]),
               header=" ".join(names), comments="")
    assert macro.main(["macro", str(run), "tests/cases/macro_ops.csv"]) == 1


def test_analysis_time_from_the_run_log(tmp_path):
    assert macro.analysis_seconds("tests/cases/macro_run.log") == pytest.approx(754.5)
    with pytest.raises(WaveError):
        macro.analysis_seconds(tmp_path / "run.log")
    with pytest.raises(WaveError):
        macro.analysis_seconds("tests/cases/macro_garbled.txt")
