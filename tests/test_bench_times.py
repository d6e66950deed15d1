"""Tests of the bench run times."""

import os

import pytest

from funistim import bench_times
from funistim.bench_times import TimesError, bench_runs, report, run_seconds, slow_samples


def make_run(spec, bench, name, seconds, command=False):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    start, end = ("cells.spice", "command.log") if command else ("run.sp", "run.log")
    (folder / start).write_text("")
    (folder / end).write_text("")
    os.utime(folder / start, (1000.0, 1000.0))
    os.utime(folder / end, (1000.0 + seconds, 1000.0 + seconds))
    return folder


def test_deck_and_command_runs(tmp_path):
    print("a deck run of 120 s and a command run of 30 s")
    assert run_seconds(make_run(tmp_path, "dnl", "tt", 120.0)) == pytest.approx(120.0)
    assert run_seconds(make_run(tmp_path, "trim", "tt", 30.0, command=True)) == pytest.approx(30.0)


def test_run_without_marks_fails(tmp_path):
    folder = tmp_path / "dnl" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("")
    with pytest.raises(TimesError):
        run_seconds(folder)


def test_missing_or_empty_spec_fails(tmp_path):
    with pytest.raises(TimesError):
        bench_runs(tmp_path / "spec")
    (tmp_path / "spec").mkdir()
    with pytest.raises(TimesError):
        bench_runs(tmp_path / "spec")


def test_slow_sample_in_both_orders(tmp_path):
    print("one dnl sample at 2.5 times the median, first and then last")
    for index, order in enumerate(((250, 100, 100, 110), (100, 110, 100, 250))):
        spec = tmp_path / f"spec{index}"
        for number, seconds in enumerate(order, 1):
            make_run(spec, "dnl", f"tt_sample_{number}", seconds)
        make_run(spec, "dnl", "tt", 900)
        slow = slow_samples(bench_runs(spec))
        assert [(run.seconds, median) for run, median in slow] == [(pytest.approx(250), pytest.approx(105))]


def test_sample_just_under_twice_the_median_passes(tmp_path):
    for number, seconds in enumerate((100, 100, 199), 1):
        make_run(tmp_path, "dnl", f"tt_sample_{number}", seconds)
    assert slow_samples(bench_runs(tmp_path)) == []


def test_report_orders_by_cpu_time(tmp_path, capsys):
    make_run(tmp_path, "droop", "tt", 8)
    make_run(tmp_path, "trim", "tt", 500, command=True)
    make_run(tmp_path, "trim", "fast_hot", 300, command=True)
    lines = report(bench_runs(tmp_path))
    assert lines[1].split()[:4] == ["trim", "2", "800", "500"]
    assert lines[2].split()[0] == "droop"
    assert lines[3].split()[:3] == ["all", "3", "808"]
    assert bench_times.main(["bench_times", str(tmp_path)]) == 0
    assert bench_times.main(["bench_times", str(tmp_path / "none")]) == 1
