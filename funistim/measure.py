"""Measurements of the whole-driver benches."""

import bisect
import math
import re

NOMINAL_FS_A = 200e-6
CODES = 1023

_MEAS = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


class MeasureError(ValueError):
    """A measure that a figure needs is missing or unreadable."""


def read_measures(text: str) -> dict[str, float]:
    """Values of the 'name = number' lines that ngspice printed."""
    values = {}
    for line in text.splitlines():
        match = _MEAS.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"unreadable value in: {line.strip()}") from error
    return values


def require(values: dict[str, float], name: str) -> float:
    if name not in values:
        raise MeasureError(f"measure {name} is missing")
    value = values[name]
    if not math.isfinite(value):
        raise MeasureError(f"measure {name} is not finite")
    return value


def frame_errors(full_scale: float, currents: list[tuple[str, float | None, float]],
                 lowest_terminal: float) -> list[str]:
    """Frames whose settled current is not the programmed one.

    currents holds (name, expected fraction of +FS or None for an ignored
    frame, settled current) in sequence order. A frame is wrong when it misses
    its programmed current by more than 1% of full scale, an ignored frame
    moves the current by more than 1 LSB, or a frame with zero current leaves
    more than 1 LSB. A terminal below -0.3 V is one more error.
    """
    errors = []
    if not 0.5 * NOMINAL_FS_A <= full_scale <= 1.5 * NOMINAL_FS_A:
        errors.append(f"full scale {full_scale * 1e6:.2f} uA is not a programmed +FS current")
    lsb = abs(full_scale) / CODES
    previous = None
    for name, expect, current in currents:
        if expect is None:
            if previous is None:
                raise MeasureError(f"ignored frame {name} has no frame before it")
            if abs(current - previous) > lsb:
                errors.append(f"{name}: ignored frame moved the current by {(current - previous) * 1e6:.3f} uA")
        elif expect == 0.0:
            if abs(current) > lsb:
                errors.append(f"{name}: {current * 1e6:.3f} uA left where none is programmed")
        elif abs(current - expect * full_scale) > 0.01 * abs(full_scale):
            errors.append(f"{name}: {current * 1e6:.3f} uA against {expect * full_scale * 1e6:.3f} uA")
        previous = current
    if lowest_terminal < -0.3:
        errors.append(f"a terminal reached {lowest_terminal:.3f} V")
    return errors


def settle_time(times: list[float], values: list[float], start: float, final: float,
                tolerance: float = 0.01, inside_at_start: bool = False) -> float:
    """Time from start until the waveform stays within tolerance of its final value.

    A waveform already inside the band at start is an error unless
    inside_at_start allows it, which then gives zero.
    """
    if final == 0.0:
        raise MeasureError("settling to zero has no relative band")
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform is empty or its columns differ in length")
    band = tolerance * abs(final)
    last_outside = None
    inside_samples = 0
    for time, value in zip(times, values):
        if time < start:
            continue
        if abs(value - final) > band:
            last_outside = time
            inside_samples = 0
        else:
            inside_samples += 1
    if inside_samples == 0:
        raise MeasureError("waveform never settles within the band")
    if last_outside is None:
        if inside_at_start:
            return 0.0
        raise MeasureError("waveform is already inside the band at the start edge")
    return last_outside - start


def mismatch_pct(positive: float, negative: float) -> float:
    """Difference of the positive and negative full-scale magnitudes, in % of their mean."""
    if positive <= 0.0 or negative >= 0.0:
        raise MeasureError(f"phase currents {positive:g} and {negative:g} do not have opposite signs")
    mean = (positive - negative) / 2.0
    return 100.0 * abs(positive + negative) / mean


def supply_power_mw(vdd: float, i_vdd: float, vddl: float, i_vddl: float, vref: float, i_vref: float,
                    i_out: float) -> float:
    """Supply power less the delivered output current, from ngspice source currents.

    ngspice reports a supply that delivers current as a negative branch
    current, so the drawn currents are the negated values.
    """
    drawn = -i_vdd
    if drawn < abs(i_out):
        raise MeasureError(f"VDD delivers {drawn:g} A, less than the {abs(i_out):g} A output")
    return 1e3 * (vdd * (drawn - abs(i_out)) - vddl * i_vddl - vref * i_vref)


def dnl_lsb(zero: float, full: float, low: float, high: float) -> float:
    """DNL of one code step, with the LSB from the end points of 1023 codes."""
    lsb = (full - zero) / CODES
    if lsb <= 0.0:
        raise MeasureError("full scale does not exceed zero scale")
    return (high - low) / lsb - 1.0


def line_inl_lsb(low_code: int, low: float, high_code: int, high: float, code: int, current: float) -> float:
    """Deviation of one code from the line through two held codes, in LSB of that line."""
    if not 0 <= low_code < high_code:
        raise MeasureError(f"codes {low_code} and {high_code} do not span a line")
    lsb = (high - low) / (high_code - low_code)
    if lsb <= 0.0:
        raise MeasureError(f"code {high_code} does not give more current than code {low_code}")
    return (current - low) / lsb - (code - low_code)


def worst_magnitude(values: dict[str, float]) -> tuple[str, float]:
    """Name and value of the entry farthest from zero, with its sign."""
    if not values:
        raise MeasureError("no values to pick the worst from")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def peak_ratio(times: list[float], values: list[float], start: float, stop: float, final: float) -> float:
    """Largest value between start and stop as a multiple of the final value.

    A final value of the other sign or of zero has no ratio, and an excursion of
    the other sign counts as a ratio below zero.
    """
    if final == 0.0:
        raise MeasureError("a zero final value has no peak ratio")
    if len(times) != len(values):
        raise MeasureError("waveform columns differ in length")
    window = [value / final for time, value in zip(times, values) if start <= time <= stop]
    if not window:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return max(window)


def peak_average(times: list[float], values: list[float], start: float, stop: float, width: float) -> float:
    """Largest magnitude of the mean of a waveform over any window of the given width inside start to stop."""
    if width <= 0.0 or stop - start < width:
        raise MeasureError(f"a {width:g} s window does not fit between {start:g} and {stop:g} s")
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform is empty or its columns differ in length")
    if times[0] > start or times[-1] < stop:
        raise MeasureError(f"waveform does not cover {start:g} to {stop:g} s")
    charge = [0.0]
    for index in range(1, len(times)):
        step = times[index] - times[index - 1]
        if step < 0.0:
            raise MeasureError("waveform time runs backwards")
        charge.append(charge[-1] + 0.5 * (values[index] + values[index - 1]) * step)

    def integral(time: float) -> float:
        index = bisect.bisect_right(times, time)
        if index >= len(times):
            return charge[-1]
        left = index - 1
        span = times[index] - times[left]
        fraction = 0.0 if span == 0.0 else (time - times[left]) / span
        value = values[left] + fraction * (values[index] - values[left])
        return charge[left] + 0.5 * (values[left] + value) * (time - times[left])

    # Try every sample as a window start and as a window end
    edges = [start, stop - width]
    edges += [time for time in times if start <= time <= stop - width]
    edges += [time - width for time in times if start + width <= time <= stop]
    return max(abs(integral(edge + width) - integral(edge)) for edge in edges) / width
