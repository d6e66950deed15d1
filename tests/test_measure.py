"""Tests of the whole-driver measurements."""

import pytest

from funistim.measure import MeasureError, frame_errors, read_measures, require

FS = 200e-6
LSB = FS / 1023


def sequence(half=-100.1e-6, short=None, off=0.0):
    short = half if short is None else short
    return [
        ("fs_neg", -1.0, -FS),
        ("half", -512 / 1023, half),
        ("short", None, short),
        ("off", 0.0, off),
    ]


def test_clean_sequence_has_no_error():
    assert frame_errors(FS, sequence(), -0.1) == []


def test_wrong_sign_is_an_error():
    errors = frame_errors(FS, sequence(half=100.1e-6), -0.1)
    assert len(errors) == 1 and errors[0].startswith("half")


def test_half_current_is_an_error():
    # a factor of 2 on the half-scale frame
    assert len(frame_errors(FS, sequence(half=-50e-6), -0.1)) == 1


def test_one_percent_bound():
    assert frame_errors(FS, sequence(half=-100.1e-6 + 1.9e-6), -0.1) == []
    assert len(frame_errors(FS, sequence(half=-100.1e-6 + 2.2e-6), -0.1)) == 1


def test_ignored_frame_moving_more_than_one_lsb():
    assert frame_errors(FS, sequence(short=-100.1e-6 + 0.9 * LSB), -0.1) == []
    assert len(frame_errors(FS, sequence(short=-100.1e-6 + 1.1 * LSB), -0.1)) == 1
    assert len(frame_errors(FS, sequence(short=-100.1e-6 - 1.1 * LSB), -0.1)) == 1


def test_current_left_at_enable_off():
    assert len(frame_errors(FS, sequence(off=1.5 * LSB), -0.1)) == 1
    assert len(frame_errors(FS, sequence(off=-1.5 * LSB), -0.1)) == 1


def test_negative_terminal():
    assert frame_errors(FS, sequence(), -0.29) == []
    assert len(frame_errors(FS, sequence(), -0.31)) == 1


def test_full_scale_that_no_frame_programs():
    assert len(frame_errors(-FS, [("fs_neg", -1.0, FS)], 0.0)) == 1
    assert len(frame_errors(FS / 2.5, [("fs_neg", -1.0, -FS / 2.5)], 0.0)) == 1


def test_ignored_frame_first_fails():
    with pytest.raises(MeasureError):
        frame_errors(FS, [("short", None, 0.0)], 0.0)


def test_read_measures():
    text = "i_fs_pos            =  1.979890e-04 from=  8.9e-06 to=  9.4e-06\nDoing analysis at TEMP = 27\nvmin_ela = -3.9e-01 at= 5e-05\n"
    values = read_measures(text)
    assert values == {"i_fs_pos": pytest.approx(1.97989e-4), "vmin_ela": pytest.approx(-0.39)}


def test_missing_measure_fails():
    with pytest.raises(MeasureError):
        require(read_measures("i_fs_pos = 1e-4\n"), "vmin_ela")


def test_garbled_measure_fails():
    with pytest.raises(MeasureError):
        read_measures("i_fs_pos = 1.2.3e-4\n")
    with pytest.raises(MeasureError):
        require({"i_fs_pos": float("nan")}, "i_fs_pos")
