"""Tests of the datasheet plots' readers."""

import pytest

from funistim.plots import PlotError, read_columns, read_transfer, read_trim_runs


def test_columns_of_a_wrdata_file(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" 0.0 1e-6 2.0\n 1e-8 -2e-6 3.5\n")
    wave = read_columns(path, ["i", "v"])
    assert wave["time"] == [0.0, 1e-8]
    assert wave["i"] == [1e-6, -2e-6]
    assert wave["v"] == [2.0, 3.5]


def test_columns_fail_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(PlotError):
        read_columns(tmp_path / "none.dat", ["i"])
    path = tmp_path / "wave.dat"
    path.write_text(" 0.0 1e-6\n 1e-8 nonsense\n")
    with pytest.raises(PlotError):
        read_columns(path, ["i"])
    path.write_text(" 0.0 1e-6 2.0\n 1e-8 2e-6 3.0\n")
    with pytest.raises(PlotError):
        read_columns(path, ["i"])


def test_trim_runs_keep_27_c_and_5_v(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(
        "run 1: trim 32, 5 V, 27 C, 15 kohm: 196.450 uA, ELA at 2.950 V (12.0 s)\n"
        "run 2: trim 48, 5 V, 27 C, 15 kohm: 218.200 uA, ELA at 3.270 V (11.0 s)\n"
        "run 3: trim 35, 4.5 V, 27 C, 15 kohm: 199.790 uA, ELA at 3.000 V (11.0 s)\n"
        "run 4: trim 35, 5 V, -20 C, 15 kohm: 203.380 uA, ELA at 3.050 V (11.0 s)\n"
    )
    assert read_trim_runs(path) == [(32, 196.45), (48, 218.2)]


def test_trim_runs_fail_without_a_run(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("trim bench failed: no circuit\n")
    with pytest.raises(PlotError):
        read_trim_runs(path)
    with pytest.raises(PlotError):
        read_trim_runs(tmp_path / "none.log")


def test_transfer_needs_every_code(tmp_path):
    path = tmp_path / "transfer.csv"
    bow = [0.5 * 4 * code * (1023 - code) / 1023**2 for code in range(1024)]
    rows = ["code,current_a"] + [f"{code},{(code + bow[code]) * 0.2e-6:.9e}" for code in range(1024)]
    path.write_text("\n".join(rows) + "\n")
    codes, currents, inl = read_transfer(path)
    assert codes[-1] == 1023 and currents[512] == pytest.approx(102.5, abs=0.01)
    assert max(inl) == pytest.approx(0.5, abs=0.01)
    path.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(PlotError):
        read_transfer(path)
    path.write_text("code,current\n0,1.0\n")
    with pytest.raises(PlotError):
        read_transfer(path)
