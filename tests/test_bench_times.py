import os

import pytest

from scripts import bench_times


def make_run(folder, start, end, stem="run.log"):
    folder.mkdir(parents=True)
    (folder / f"{stem}.cmd").write_text("ngspice -b run.sp\n")
    (folder / stem).write_text("done\n")
    os.utime(folder / f"{stem}.cmd", (start, start))
    os.utime(folder / stem, (end, end))


def test_known_answer(tmp_path):
    make_run(tmp_path / "march" / "tt", 1000.0, 1600.0)
    make_run(tmp_path / "march" / "ss", 1000.0, 2200.0)
    make_run(tmp_path / "read" / "tt", 1000.0, 1030.0)
    times = bench_times.bench_times(tmp_path)
    assert sorted(times["march"]) == [600.0, 1200.0]
    assert times["read"] == [30.0]
    text = bench_times.table(times)
    assert "| march | 2 | 30.0 | 20.00 |" in text
    assert "| read | 1 | 0.5 | 0.50 |" in text
    assert text.splitlines()[2].startswith("| march")
    assert "| all | 3 | 30.5 |" in text


def test_order_follows_time_not_name(tmp_path):
    make_run(tmp_path / "alpha" / "tt", 0.0, 60.0)
    make_run(tmp_path / "zeta" / "tt", 0.0, 600.0)
    assert bench_times.table(bench_times.bench_times(tmp_path)).splitlines()[2].startswith("| zeta")
    make_run(tmp_path / "alpha" / "ss", 0.0, 1200.0)
    assert bench_times.table(bench_times.bench_times(tmp_path)).splitlines()[2].startswith("| alpha")


def test_missing_log_fails(tmp_path):
    make_run(tmp_path / "march" / "tt", 0.0, 10.0)
    (tmp_path / "march" / "tt" / "run.log").unlink()
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path)
    assert bench_times.main([str(tmp_path)]) == 1


def test_end_before_start_fails(tmp_path):
    make_run(tmp_path / "march" / "tt", 100.0, 10.0)
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path)


def test_missing_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path / "nothing")]) == 1
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path)


def test_command_bench_runs(tmp_path):
    make_run(tmp_path / "comp" / "ff", 0.0, 300.0, stem="command.log")
    assert bench_times.bench_times(tmp_path)["comp"] == [300.0]
    (tmp_path / "comp" / "ff" / "command.log").unlink()
    with pytest.raises(ValueError):
        bench_times.bench_times(tmp_path)
