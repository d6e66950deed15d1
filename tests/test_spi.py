"""Tests of the SPI stimulus."""

import pytest

from funistim.spi import Frame, frame_bits, frame_end_ns, spi_waveforms, word


def level_at(wave, time_ns):
    level = wave.points[0][1]
    for point_time, point_level in wave.points:
        if point_time <= time_ns:
            level = point_level
    return level


def test_word_layout():
    assert word(1, 1, 1023) == 0xC3FF
    assert word(1, 0, 512) == 0x8200
    assert word(0, 1, 1) == 0x4001


def test_word_range():
    with pytest.raises(ValueError):
        word(1, 1, 1024)
    with pytest.raises(ValueError):
        word(2, 0, 0)


def test_bits_msb_first():
    bits = frame_bits(Frame(0, word(1, 0, 5)))
    assert bits[:2] == [1, 0] and bits[-3:] == [1, 0, 1] and len(bits) == 16


def test_short_and_long_frames():
    assert len(frame_bits(Frame(0, 0xFFFF, 15))) == 15
    assert len(frame_bits(Frame(0, 0xFFFF, 17))) == 17


def test_mosi_is_stable_at_each_rising_edge():
    frame = Frame(1000, word(1, 0, 0x155))
    waves = spi_waveforms([frame])
    rises = [t for (t, level), (_, previous) in zip(waves["SCLK"].points[1:], waves["SCLK"].points) if level == 1 and previous == 0]
    assert len(rises) == 16
    sampled = [level_at(waves["MOSI"], t + 1) for t in rises]
    assert sampled == frame_bits(frame)
    assert all(level_at(waves["CS_N"], t) == 0 for t in rises)
    assert level_at(waves["CS_N"], frame_end_ns(frame) + 10) == 1
    assert frame_end_ns(frame) > rises[-1] + 100


def test_overlapping_frames_fail():
    with pytest.raises(ValueError):
        spi_waveforms([Frame(1000, 0), Frame(2000, 0)])
