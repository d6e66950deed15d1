"""Tests of the results table writer."""

import json

import pytest

from funistim.tables import (
    bench_figures,
    trim_table,
    TableError,
    corner_cells,
    limit_text,
    read_status,
    read_values,
    replace_between,
    source,
)


def test_limits_read_as_written():
    assert limit_text({"min": 190, "max": 210, "unit": "uA"}) == "190 to 210 uA"
    assert limit_text({"min": -0.3, "unit": "V"}) == "at least -0.3 V"
    assert limit_text({"max": 1.1, "stretch": True}) == "at most 1.1 (stretch)"
    assert limit_text({"unit": "%", "stretch": True}) == "reported (stretch)"


def test_corners_keep_their_columns_in_any_order():
    entries = [("fast_hot", 3.0), ("tt", 1.0), ("slow_cold vdd=4.5", 2.0)]
    assert corner_cells(entries) == ["1", "2", "3"]
    assert corner_cells(list(reversed(entries))) == ["1", "2", "3"]
    assert corner_cells([("slow_cold", 2.0)]) == ["", "2", ""]


def test_crossings_give_the_worst_of_each_corner_in_any_order():
    entries = [("tt vdd=4.5 temp=-20", 58.0), ("tt vdd=5.5 temp=85", 56.5), ("fast_hot vdd=4.5 temp=85", 61.0)]
    floor = {"min": 55}
    assert corner_cells(entries, floor) == ["56.50 (worst of 2)", "", "61.00"]
    assert corner_cells(list(reversed(entries)), floor) == ["56.50 (worst of 2)", "", "61.00"]
    assert corner_cells(entries, {"max": 60})[0] == "58.00 (worst of 2)"
    assert corner_cells(entries, {"min": 50, "max": 60})[0] == "56.50 to 58.00 (2 points)"


def test_samples_give_their_range_in_any_order():
    entries = [("tt sample 2", 0.5), ("tt sample 1", -0.25), ("tt sample 3", 0.125)]
    assert corner_cells(entries)[0] == "-0.25 to 0.5 (3 samples)"
    assert corner_cells(list(reversed(entries)))[0] == "-0.25 to 0.5 (3 samples)"


def test_netlist_follows_the_bench():
    assert source("function.fs_ua") == "extracted core"
    assert source("buffer_ac.pm_deg") == "schematic"
    assert source("spi_flow.violations") == "routed netlist"
    with pytest.raises(TableError):
        source("nobench.value")


def test_status_is_copied_from_the_report(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"spec": {
        "items": [
            {"name": "settle", "status": "pass"},
            {"name": "function", "status": "fail", "pending": "code 0 at fast_hot"},
            {"name": "balance", "status": "fail"},
        ],
        "notes": ["stretch row overshoot, missed on the schematic: 1.49 (at most 1.1) at fast_hot"],
    }}}))
    assert read_status(report) == {
        "settle": "met", "function": "missed, pending", "balance": "missed", "overshoot": "missed",
    }


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(TableError):
        read_status(tmp_path / "report.json")
    (tmp_path / "report.json").write_text("{}")
    with pytest.raises(TableError):
        read_status(tmp_path / "report.json")
    with pytest.raises(TableError):
        read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value\nsettle,tt,fast\n")
    with pytest.raises(TableError):
        read_values(tmp_path / "values.csv")
    with pytest.raises(TableError):
        replace_between("no markers here", ["| a |"], "note")


def test_bench_figures_read_the_printed_lines(tmp_path):
    for corner, error in (("tt", "0.12"), ("slow_cold", "0.27"), ("fast_hot", "0.17")):
        folder = tmp_path / "spec" / "trim" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            "searching the trim code at 27 C and 5.0 V\n"
            f"fs_error_before_pct = -1.7762\ntrim_code = 35\nfs_error_after_pct = {error}\ndrift_pct = 2.4\n")
    assert bench_figures(tmp_path, "trim", "tt")["trim_code"] == 35.0
    lines = trim_table(tmp_path, {})
    assert lines[2] == "| tt | -1.78% | 35 | 0.12% | 2.40% |"
    assert lines[4].startswith("| fast_hot |") and "0.17%" in lines[4]


def test_bench_figures_fail_when_missing(tmp_path):
    with pytest.raises(TableError):
        bench_figures(tmp_path, "trim", "tt")
    folder = tmp_path / "spec" / "trim" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("trim_code = 35\n")
    with pytest.raises(TableError):
        trim_table(tmp_path, {})
