"""Trim measurements."""

import math

from funistim.measure import NOMINAL_FS_A, MeasureError

# The kit gives the res_high_po body a tc1 of 0.514e-3 and its heads none. A
# monitor that moves less than this per kelvin shows that a new temperature
# did not reach the devices.
MONITOR_TC_MIN = 2e-4


def window_average(times: list[float], values: list[float], start: float, stop: float) -> float:
    """Time-weighted mean of a sampled waveform between start and stop (trapezoids)."""
    if len(times) != len(values):
        raise MeasureError("time and value vectors differ in length")
    if not stop > start:
        raise MeasureError("averaging window is empty")
    if len(times) < 2 or times[0] > start or times[-1] < stop:
        raise MeasureError(f"waveform does not cover {start:g} s to {stop:g} s")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError("waveform holds a value that is not finite")

    def at(index: int, moment: float) -> float:
        t0, t1 = times[index], times[index + 1]
        if t1 == t0:
            return values[index + 1]
        return values[index] + (values[index + 1] - values[index]) * (moment - t0) / (t1 - t0)

    area = 0.0
    for index in range(len(times) - 1):
        t0, t1 = times[index], times[index + 1]
        if t1 <= start or t0 >= stop:
            continue
        left, right = max(t0, start), min(t1, stop)
        area += 0.5 * (at(index, left) + at(index, right)) * (right - left)
    return area / (stop - start)


def error_pct(current: float, target: float = NOMINAL_FS_A) -> float:
    """Signed error of a current against the target, in %."""
    if not math.isfinite(current):
        raise MeasureError("full scale is not finite")
    return 100.0 * (current - target) / target


def worst_error_pct(currents: list[float], target: float = NOMINAL_FS_A) -> float:
    """Largest absolute error against the target over several runs, in %."""
    if not currents:
        raise MeasureError("no full scale to judge")
    return max(abs(error_pct(current, target)) for current in currents)


def drift_pct(reference: float, currents: list[float]) -> float:
    """Largest absolute change from the reference full scale, in %."""
    if not currents:
        raise MeasureError("no full scale to compare")
    if not math.isfinite(reference) or reference <= 0.0:
        raise MeasureError(f"reference full scale {reference:g} A is not positive")
    return max(abs(error_pct(current, reference)) for current in currents)


def compliance_error_pct(high_load: float, low_load: float) -> float:
    """Full scale into the high load against the low load, in % of the latter."""
    if not (math.isfinite(high_load) and math.isfinite(low_load)) or low_load <= 0.0:
        raise MeasureError(f"full scales {high_load:g} A and {low_load:g} A can't be compared")
    return 100.0 * abs(high_load - low_load) / low_load


def check_monitor(reference: float, current: float, delta_k: float) -> None:
    """Fail unless a res_high_po monitor moved with the temperature change."""
    if not (math.isfinite(reference) and math.isfinite(current)) or reference <= 0.0:
        raise MeasureError("temperature monitor current is unusable")
    change = (current - reference) / reference
    if delta_k == 0.0:
        if abs(change) > 1e-6:
            raise MeasureError(f"temperature monitor moved {100 * change:.4f}% with no temperature change")
        return
    # A hotter resistor draws less current
    if -change / delta_k < MONITOR_TC_MIN:
        raise MeasureError(f"temperature monitor moved {100 * change:.4f}% over {delta_k:g} K")


def trim_steps_pct(currents: dict[int, float], codes: list[int]) -> list[float]:
    """Change of full scale for each one-code step, in % of the lower code's full scale."""
    if len(codes) < 2:
        raise MeasureError("a trim step needs two codes")
    steps = []
    for low, high in zip(codes, codes[1:]):
        if high != low + 1:
            raise MeasureError(f"codes {low} and {high} are not neighbours")
        if low not in currents or high not in currents:
            raise MeasureError(f"full scale of trim {low} or {high} is missing")
        steps.append(error_pct(currents[high], currents[low]))
    return steps
