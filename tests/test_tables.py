"""Tests of the results table writer."""

import json

import pytest

from funistim.tables import (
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
