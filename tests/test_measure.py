"""Tests of the whole-driver measurements."""

import pytest

from funistim.measure import (
    MeasureError,
    dnl_lsb,
    frame_errors,
    line_inl_lsb,
    mismatch_pct,
    peak_average,
    peak_ratio,
    read_measures,
    require,
    settle_time,
    supply_power_mw,
    worst_magnitude,
)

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


def step_wave(final, tau, start=1e-6, stop=10e-6, points=2000):
    import math
    times = [start + (stop - start) * k / points for k in range(points + 1)]
    return times, [final * (1 - math.exp(-(t - start) / tau)) for t in times]


def test_settle_time_of_first_order_step():
    # 1% of final takes ln(100) = 4.6 time constants
    times, values = step_wave(200e-6, 0.2e-6)
    assert settle_time(times, values, 1e-6, 200e-6) == pytest.approx(4.605 * 0.2e-6, rel=0.01)


def test_settle_time_negative_step_and_factor_two():
    times, values = step_wave(-200e-6, 0.4e-6)
    assert settle_time(times, values, 1e-6, -200e-6) == pytest.approx(4.605 * 0.4e-6, rel=0.01)


def test_settle_time_counts_a_late_excursion():
    times, values = step_wave(200e-6, 0.2e-6)
    values = [v + (5e-6 if 5e-6 < t < 5.1e-6 else 0.0) for t, v in zip(times, values)]
    assert settle_time(times, values, 1e-6, 200e-6) == pytest.approx(4.1e-6, abs=0.01e-6)


def test_settle_time_never_settling_fails():
    times, values = step_wave(100e-6, 0.2e-6)
    with pytest.raises(MeasureError):
        settle_time(times, values, 1e-6, 200e-6)
    with pytest.raises(MeasureError):
        settle_time([], [], 0.0, 1.0)


def test_mismatch_both_orders():
    assert mismatch_pct(201e-6, -199e-6) == pytest.approx(1.0)
    assert mismatch_pct(199e-6, -201e-6) == pytest.approx(1.0)
    assert mismatch_pct(200e-6, -200e-6) == 0.0


def test_mismatch_same_sign_fails():
    with pytest.raises(MeasureError):
        mismatch_pct(200e-6, 200e-6)


def test_supply_power_excludes_output():
    # 5 V, 600 uA drawn with 200 uA delivered: 2 mW; 1.8 V at 10 uA adds 18 uW
    assert supply_power_mw(5.0, -600e-6, 1.8, -10e-6, 3.3, 0.0, 200e-6) == pytest.approx(2.018)
    assert supply_power_mw(5.0, -600e-6, 1.8, -10e-6, 3.3, 0.0, -200e-6) == pytest.approx(2.018)


def test_supply_power_wrong_sign_fails():
    with pytest.raises(MeasureError):
        supply_power_mw(5.0, 600e-6, 1.8, 0.0, 3.3, 0.0, 200e-6)


def test_dnl_of_ideal_and_missing_code():
    lsb = 200e-6 / 1023
    assert dnl_lsb(0.0, 200e-6, 511 * lsb, 512 * lsb) == pytest.approx(0.0, abs=1e-9)
    assert dnl_lsb(0.0, 200e-6, 511 * lsb, 513 * lsb) == pytest.approx(1.0)
    assert dnl_lsb(0.0, 200e-6, 512 * lsb, 511 * lsb) == pytest.approx(-2.0)


def test_dnl_inverted_scale_fails():
    with pytest.raises(MeasureError):
        dnl_lsb(200e-6, 0.0, 0.0, 0.0)


def test_line_inl_of_a_bowed_transfer():
    print("code 512 two LSB above the line through codes 32 and 1023, which has an offset of 3 LSB")
    assert line_inl_lsb(32, 35 * LSB, 1023, 1026 * LSB, 512, 517 * LSB) == pytest.approx(2.0)
    assert line_inl_lsb(32, 35 * LSB, 1023, 1026 * LSB, 512, 513 * LSB) == pytest.approx(-2.0)
    assert line_inl_lsb(32, 64 * LSB, 1023, 2046 * LSB, 512, 512 * LSB) == pytest.approx(-256.0)


def test_line_inl_needs_a_rising_line():
    with pytest.raises(MeasureError):
        line_inl_lsb(32, 40 * LSB, 1023, 30 * LSB, 512, 512 * LSB)
    with pytest.raises(MeasureError):
        line_inl_lsb(1023, 1023 * LSB, 32, 32 * LSB, 512, 512 * LSB)


def test_worst_magnitude_in_both_orders():
    assert worst_magnitude({"a": 0.5, "b": -1.5}) == ("b", -1.5)
    assert worst_magnitude({"b": -1.5, "a": 0.5}) == ("b", -1.5)
    assert worst_magnitude({"a": 1.5, "b": -0.5}) == ("a", 1.5)
    assert worst_magnitude({"b": -0.5, "a": 1.5}) == ("a", 1.5)
    with pytest.raises(MeasureError):
        worst_magnitude({})


def test_settle_time_inside_at_start():
    times, values = step_wave(200e-6, 0.2e-6)
    with pytest.raises(MeasureError):
        settle_time(times, values, 5e-6, 200e-6)
    assert settle_time(times, values, 5e-6, 200e-6, inside_at_start=True) == 0.0


def overshoot(final, peak, start=1e-6, stop=3e-6):
    """A step to final that peaks at peak x final 100 ns after start."""
    times = [k * 1e-8 for k in range(400)]
    values = []
    for time in times:
        if time < start:
            values.append(0.0)
        elif time < start + 1e-7:
            values.append(final * peak * (time - start) / 1e-7)
        elif time < start + 3e-7:
            values.append(final * (peak - (peak - 1.0) * (time - start - 1e-7) / 2e-7))
        else:
            values.append(final)
    return times, values


def test_peak_ratio_of_known_overshoot_both_signs():
    times, values = overshoot(FS, 1.28)
    assert peak_ratio(times, values, 1e-6, 3e-6, FS) == pytest.approx(1.28, abs=1e-3)
    times, values = overshoot(-FS, 1.74)
    assert peak_ratio(times, values, 1e-6, 3e-6, -FS) == pytest.approx(1.74, abs=1e-3)


def test_peak_ratio_window_and_sign():
    times, values = overshoot(FS, 1.5)
    # the peak lies before this window, which sees only the final value
    assert peak_ratio(times, values, 1.5e-6, 3e-6, FS) == pytest.approx(1.0)
    # an excursion against the final sign is no overshoot
    assert peak_ratio(times, [-v for v in values], 1e-6, 3e-6, FS) == pytest.approx(0.0)


def test_peak_ratio_empty_window_or_zero_final_fails():
    times, values = overshoot(FS, 1.2)
    with pytest.raises(MeasureError):
        peak_ratio(times, values, 5e-6, 6e-6, FS)
    with pytest.raises(MeasureError):
        peak_ratio(times, values, 1e-6, 3e-6, 0.0)
    with pytest.raises(MeasureError):
        peak_ratio(times, values[:-1], 1e-6, 3e-6, FS)


def pulse_train(pulses, stop=10e-6):
    """Zero current with pulses of (time, charge), 20 ns flat with 1 ns edges."""
    rows = [(0.0, 0.0), (stop, 0.0)]
    for at, charge in pulses:
        rows += [(at, 0.0), (at + 1e-9, charge / 21e-9), (at + 21e-9, charge / 21e-9), (at + 22e-9, 0.0)]
    rows.sort()
    return [time for time, _ in rows], [value for _, value in rows]


def test_peak_average_of_known_charge():
    # 2 pC in 20 ns is 100 uA peak and 2 uA over 1 us
    times, values = pulse_train([(3e-6, 2e-12)])
    assert peak_average(times, values, 0.0, 10e-6, 1e-6) == pytest.approx(2e-6, rel=1e-3)
    assert peak_average(times, values, 0.0, 10e-6, 2e-6) == pytest.approx(1e-6, rel=1e-3)


def test_peak_average_worst_in_either_order_and_sign():
    times, values = pulse_train([(2e-6, 1e-12), (6e-6, -3e-12)])
    assert peak_average(times, values, 0.0, 10e-6, 1e-6) == pytest.approx(3e-6, rel=1e-3)
    times, values = pulse_train([(2e-6, -3e-12), (6e-6, 1e-12)])
    assert peak_average(times, values, 0.0, 10e-6, 1e-6) == pytest.approx(3e-6, rel=1e-3)
    # a pulse and its return within one window cancel
    times, values = pulse_train([(2e-6, 1e-12), (2.5e-6, -1e-12)])
    assert peak_average(times, values, 0.0, 10e-6, 1e-6) == pytest.approx(1e-6, rel=1e-3)


def test_peak_average_sees_only_its_span():
    times, values = pulse_train([(2e-6, 1e-12), (8e-6, 4e-12)])
    assert peak_average(times, values, 0.0, 5e-6, 1e-6) == pytest.approx(1e-6, rel=1e-3)


def test_peak_average_bad_input_fails():
    times, values = pulse_train([(2e-6, 1e-12)])
    with pytest.raises(MeasureError):
        peak_average(times, values, 0.0, 0.5e-6, 1e-6)
    with pytest.raises(MeasureError):
        peak_average(times, values, 0.0, 20e-6, 1e-6)
    with pytest.raises(MeasureError):
        peak_average(times, values[:-1], 0.0, 10e-6, 1e-6)
    with pytest.raises(MeasureError):
        peak_average(list(reversed(times)), values, 0.0, 10e-6, 1e-6)
