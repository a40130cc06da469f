import pytest

from meas import bench_cpu

CORNERS = ["tt", "ss_cold", "ff_hot"]


def run(spec, bench, folder, seconds, extra=""):
    path = spec / bench / folder
    path.mkdir(parents=True)
    text = "normal_split_mv = 1.0e+02\n" + extra
    if seconds is not None:
        text += f"Total elapsed time (seconds) = 0.5 \nmore lines\nTotal elapsed time (seconds) = {seconds} \n"
    (path / "run.log").write_text(text)


def test_sums_by_bench_and_corner(tmp_path):
    run(tmp_path, "read_timing", "ss_cold_sample_1", 30)
    run(tmp_path, "read_timing", "ss_cold_sample_2", 90)
    run(tmp_path, "read_timing", "ff_hot_sample_1", 12)
    run(tmp_path, "sa_loop", "tt", 6)
    seconds, runs = bench_cpu.bench_seconds(tmp_path, CORNERS)
    assert seconds[("read_timing", "ss_cold")] == pytest.approx(120)
    assert runs[("read_timing", "ss_cold")] == 2
    assert seconds[("read_timing", "ff_hot")] == pytest.approx(12)
    assert seconds[("sa_loop", "tt")] == pytest.approx(6)
    assert ("read_timing", "tt") not in seconds


def test_table_rows_and_order(tmp_path):
    run(tmp_path, "sa_loop", "tt", 6)
    run(tmp_path, "read_timing", "ss_cold_sample_1", 120)
    run(tmp_path, "read_timing", "tt", 60)
    lines = bench_cpu.table(tmp_path, CORNERS).splitlines()
    assert lines[2] == "| read_timing | 2 | 1.00 | 2.00 |  | 3.00 |"
    assert lines[3] == "| sa_loop | 1 | 0.10 |  |  | 0.10 |"
    assert lines[4] == "| total | 3 | 1.10 | 2.00 | 0.00 | 3.10 |"


def test_larger_bench_first_in_both_orders(tmp_path):
    run(tmp_path, "aaa", "tt", 10)
    run(tmp_path, "bbb", "tt", 20)
    assert bench_cpu.table(tmp_path, CORNERS).splitlines()[2].startswith("| bbb ")
    other = tmp_path / "other"
    run(other, "aaa", "tt", 20)
    run(other, "bbb", "tt", 10)
    assert bench_cpu.table(other, CORNERS).splitlines()[2].startswith("| aaa ")


def test_log_without_time_fails(tmp_path):
    run(tmp_path, "sa_loop", "tt", None)
    with pytest.raises(ValueError, match="no elapsed time"):
        bench_cpu.bench_seconds(tmp_path, CORNERS)


def test_missing_log_fails(tmp_path):
    (tmp_path / "sa_loop" / "tt").mkdir(parents=True)
    with pytest.raises(OSError):
        bench_cpu.bench_seconds(tmp_path, CORNERS)


def test_garbled_time_fails(tmp_path):
    run(tmp_path, "sa_loop", "tt", None, "Total elapsed time (seconds) = nan \n")
    with pytest.raises(ValueError):
        bench_cpu.bench_seconds(tmp_path, CORNERS)


def test_unknown_corner_fails(tmp_path):
    run(tmp_path, "sa_loop", "slow_hot", 5)
    with pytest.raises(ValueError, match="slow_hot"):
        bench_cpu.table(tmp_path, CORNERS)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_cpu.bench_seconds(tmp_path, CORNERS)
    assert bench_cpu.main(["bench_cpu", str(tmp_path), "tt"]) == 1


def test_operating_point_in_the_name(tmp_path):
    run(tmp_path, "cell_snm", "tt_vdd_1.62_sample_12", 3)
    run(tmp_path, "cell_snm", "ss_cold_vdd_1.62_sample_1", 9)
    run(tmp_path, "cell_snm", "ss_cold_vdd_1.62", 6)
    seconds, runs = bench_cpu.bench_seconds(tmp_path, CORNERS)
    assert seconds[("cell_snm", "tt")] == pytest.approx(3)
    assert seconds[("cell_snm", "ss_cold")] == pytest.approx(15)
    assert runs[("cell_snm", "ss_cold")] == 2


def test_longer_corner_name_wins(tmp_path):
    run(tmp_path, "sa_offset", "ss_cold_high_supply_sample_2", 4)
    seconds, _ = bench_cpu.bench_seconds(tmp_path, ["ss_cold", "ss_cold_high_supply"])
    assert seconds == {("sa_offset", "ss_cold_high_supply"): pytest.approx(4)}
