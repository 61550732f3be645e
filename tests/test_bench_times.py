import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bench_times  # noqa: E402


def make_run(root, bench, run, start, end, log="run.log"):
    folder = root / bench / run
    folder.mkdir(parents=True)
    (folder / (log + ".cmd")).write_text("ngspice -b run.sp\n")
    (folder / log).write_text("done\n")
    os.utime(folder / (log + ".cmd"), (start, start))
    os.utime(folder / log, (end, end))


def test_minutes_and_longest_run_of_each_bench(tmp_path):
    make_run(tmp_path, "trim", "tt_sample_1", 1000, 1000 + 150)
    make_run(tmp_path, "trim", "tt_sample_2", 2000, 2000 + 90)
    make_run(tmp_path, "model", "tt", 500, 500 + 600, log="command.log")
    times = bench_times.bench_times(str(tmp_path))
    assert times["trim"] == pytest.approx((2, 4.0, 2.5))
    assert times["model"] == pytest.approx((1, 10.0, 10.0))


def test_longest_run_is_found_in_either_order(tmp_path):
    make_run(tmp_path, "settle", "ss_cold", 0, 240)
    make_run(tmp_path, "settle", "tt", 0, 60)
    assert bench_times.bench_times(str(tmp_path))["settle"][2] == pytest.approx(4.0)
    other = tmp_path / "other"
    make_run(other, "settle", "ss_cold", 0, 60)
    make_run(other, "settle", "tt", 0, 240)
    assert bench_times.bench_times(str(other))["settle"][2] == pytest.approx(4.0)


def test_table_puts_the_costliest_bench_first(tmp_path, capsys):
    spec = tmp_path / "mudth" / "spec"
    make_run(spec, "func", "tt", 0, 60)
    make_run(spec, "trim", "tt", 0, 600)
    assert bench_times.main([str(spec)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2] == "| mudth | trim | 1 | 10.0 | 10.0 |"
    assert lines[3] == "| mudth | func | 1 | 1.0 | 1.0 |"
    assert lines[-1] == "| all | | 2 | 11.0 | |"


def test_unfinished_backward_or_missing_runs_fail(tmp_path):
    folder = tmp_path / "trim" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice\n")
    assert bench_times.main([str(tmp_path)]) == 1
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (100, 100))
    os.utime(folder / "run.log", (50, 50))
    assert bench_times.main([str(tmp_path)]) == 1
    assert bench_times.main([str(tmp_path / "absent")]) == 1
    empty = tmp_path / "empty"
    empty.mkdir()
    assert bench_times.main([str(empty)]) == 1
