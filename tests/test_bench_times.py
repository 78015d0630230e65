import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bench_times  # noqa: E402


def test_parse_time_takes_wall_and_user_plus_system():
    text = "some output\nbench-time 12.50 10.25 1.75\n"
    assert bench_times.parse_time(text) == (12.5, 12.0)


def test_parse_time_takes_the_last_line():
    text = "bench-time 1.0 1.0 0.0\nbench-time 3.0 2.0 0.5\n"
    assert bench_times.parse_time(text) == (3.0, 2.5)


def test_parse_time_fails_without_a_time_line():
    with pytest.raises(bench_times.TimeError):
        bench_times.parse_time("Command terminated by signal 9\n")


def result(bench, corner, wall, cpu, config="ponar"):
    return {"config": config, "bench": bench, "corner": corner, "wall": wall, "cpu": cpu, "points": 1, "sample": None}


@pytest.mark.parametrize("order", [1, -1])
def test_table_keeps_the_slowest_corner_and_sorts_by_cpu(order):
    results = [result("dc", "tt", 2.0, 2.0), result("dc", "ss_cold", 5.0, 4.0), result("model", "ss_hot", 50.0, 49.0)]
    lines = bench_times.table(results[::order]).splitlines()[2:]
    assert [line.split(" | ")[1:3] for line in lines] == [["model", "ss_hot"], ["dc", "ss_cold"]]


def test_sample_seconds_from_file_times(tmp_path):
    folder = tmp_path / "spec" / "dc" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck")
    (folder / "run.log.cmd").write_text("ngspice -b run.sp")
    (folder / "run.log").write_text("log")
    os.utime(folder / "run.sp", (90.0, 90.0))
    os.utime(folder / "run.log.cmd", (100.0, 100.0))
    os.utime(folder / "run.log", (103.5, 103.5))
    assert bench_times.sample_seconds(tmp_path) == [3.5]


def test_sample_seconds_fails_without_a_log(tmp_path):
    folder = tmp_path / "spec" / "dc" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp")
    with pytest.raises(bench_times.TimeError):
        bench_times.sample_seconds(tmp_path)


def test_count_points_leaves_out_samples(tmp_path):
    for name in ("tt_vdd_1.6", "tt_vdd_1.95", "tt_vdd_1.6_sample_1"):
        (tmp_path / "spec" / "dc" / name).mkdir(parents=True)
    assert bench_times.count_points(tmp_path, "dc") == 2
    with pytest.raises(bench_times.TimeError):
        bench_times.count_points(tmp_path, "loop")
