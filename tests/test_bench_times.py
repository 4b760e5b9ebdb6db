import os

import pytest

import bench_times
from bench_times import TimesError


def write(path, mtime):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (mtime, mtime))


def test_run_times_from_first_to_last_file(tmp_path):
    spec = tmp_path / "spec"
    write(spec / "func_high" / "tt" / "cells.spice", 1000)
    write(spec / "func_high" / "tt" / "post.log", 1180)
    write(spec / "func_high" / "fast" / "cells.spice", 2000)
    write(spec / "func_high" / "fast" / "run.log", 2060)
    write(spec / "func_high" / "fast" / "post.log", 2030)
    write(spec / "ota_ac" / "tt" / "run.sp", 50)
    write(spec / "ota_ac" / "tt" / "run.log", 53)
    times = bench_times.bench_times(str(spec))
    # run folders in name order: fast, then tt
    assert times == {"func_high": [60, 180], "ota_ac": [3]}


def test_missing_folder_fails(tmp_path):
    with pytest.raises(TimesError):
        bench_times.bench_times(str(tmp_path / "none"))


def test_run_with_one_file_fails(tmp_path):
    write(tmp_path / "spec" / "startup" / "tt" / "cells.spice", 10)
    with pytest.raises(TimesError):
        bench_times.bench_times(str(tmp_path / "spec"))


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "startup").mkdir(parents=True)
    with pytest.raises(TimesError):
        bench_times.bench_times(str(tmp_path / "spec"))


def test_main_prints_totals(tmp_path, capsys):
    spec = tmp_path / "spec"
    write(spec / "trim" / "tt" / "a", 0)
    write(spec / "trim" / "tt" / "b", 600)
    assert bench_times.main([str(spec)]) == 0
    out = capsys.readouterr().out
    assert "trim" in out and "10.00" in out
    assert bench_times.main([]) == 2
