"""Tests of the offset and code-0 figures."""

import shutil
from pathlib import Path

import pytest

from funistim import offset
from funistim.measure import MeasureError

CASES = Path(__file__).parent / "cases"
LSB = 200e-6 / 1023


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def run(tmp_path, monkeypatch, log):
    shutil.copy(CASES / log, tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return offset.main(["offset"])


def test_offset_of_a_shifted_line():
    print("offset of lines shifted by +3 and -7 LSB")
    assert offset.offset_lsb(35 * LSB, 1026 * LSB) == pytest.approx(3.0, abs=1e-9)
    assert offset.offset_lsb(25 * LSB, 1016 * LSB) == pytest.approx(-7.0, abs=1e-9)


def test_offset_of_a_scaled_line_is_zero():
    print("a gain error alone gives no offset")
    assert offset.offset_lsb(32 * 0.9 * LSB, 1023 * 0.9 * LSB) == pytest.approx(0.0, abs=1e-9)


def test_offset_needs_a_rising_line():
    print("a flat, falling or swapped line fails")
    with pytest.raises(MeasureError):
        offset.offset_lsb(1023 * LSB, 32 * LSB)
    with pytest.raises(MeasureError):
        offset.offset_lsb(LSB, LSB)
    with pytest.raises(MeasureError):
        offset.offset_lsb(32 * LSB, 1023 * LSB, low_code=1023, high_code=32)


def test_zero_current_takes_the_larger_magnitude():
    print("worst code-0 current in both orders")
    assert offset.zero_current(0.05e-6, -0.15e-6) == pytest.approx(0.15e-6)
    assert offset.zero_current(-0.15e-6, 0.05e-6) == pytest.approx(0.15e-6)
    with pytest.raises(MeasureError):
        offset.zero_current()


def test_figures_from_a_run_log(tmp_path, monkeypatch, capsys):
    print("figures of a log with +2 LSB of offset and 0.1 uA at code 0")
    assert run(tmp_path, monkeypatch, "offset_run.log") == 0
    result = figures(capsys.readouterr().out)
    assert result["offset_lsb"] == pytest.approx(2.0, abs=1e-3)
    assert result["zero_ua"] == pytest.approx(0.1, abs=1e-4)
    assert result["fs_ua"] == pytest.approx(1025 * LSB * 1e6, abs=1e-3)
    assert result["lsb_na"] == pytest.approx(LSB * 1e9, abs=1e-3)
    assert (result["buf_mv"], result["att_mv"], result["tap_mv"]) == pytest.approx((1.5, -0.5, 2.0))
    assert result["mirror_zero_ua"] == pytest.approx(0.6, abs=1e-4)
    assert (result["code1_ua"], result["code2_ua"], result["code3_ua"]) == pytest.approx((0.1, 0.3, 0.5))


def test_missing_measure_fails(tmp_path, monkeypatch):
    print("a log without the code-0 measure after full scale")
    assert run(tmp_path, monkeypatch, "offset_missing.log") == 1


def test_missing_mirror_measure_fails(tmp_path, monkeypatch):
    print("a log without the dumped mirror current after full scale")
    assert run(tmp_path, monkeypatch, "offset_no_mirror.log") == 1


def test_missing_low_code_fails(tmp_path, monkeypatch):
    print("a log without code 2")
    text = (CASES / "offset_run.log").read_text()
    (tmp_path / "run.log").write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("i_2 ")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main(["offset"]) == 1


def test_garbled_measure_fails(tmp_path, monkeypatch):
    print("a log whose code-32 value is not a number")
    assert run(tmp_path, monkeypatch, "offset_garbled.log") == 1


def test_missing_log_fails(tmp_path, monkeypatch):
    print("a run folder without run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset.main(["offset"]) == 1
