"""Measurements of the model parameters and the model's transfer."""

import math

from funistim.measure import CODES, MeasureError, settle_time
from funistim.trim_measure import window_average

BITS = 10
SETTLE_BAND = 0.01
COMPLIANCE_FALL = 0.01
COMPLIANCE_WIDTH_FALL = 0.10


def code_levels(times: list[float], values: list[float], windows: dict[int, tuple[float, float]]) -> dict[int, float]:
    """Mean of a waveform in the window of each code."""
    if not windows:
        raise MeasureError("no code windows to average")
    return {code: window_average(times, values, start, stop) for code, (start, stop) in windows.items()}


def bit_weights(levels: dict[int, float]) -> list[float]:
    """Output step of each bit alone over code 0, LSB first."""
    for code in [0] + [1 << bit for bit in range(BITS)]:
        if code not in levels:
            raise MeasureError(f"level of code {code} is missing")
        if not math.isfinite(levels[code]):
            raise MeasureError(f"level of code {code} is not finite")
    weights = [levels[1 << bit] - levels[0] for bit in range(BITS)]
    if any(weight <= 0.0 for weight in weights):
        raise MeasureError("a bit does not raise the output")
    return weights


def superposed(weights: list[float], zero: float = 0.0) -> list[float]:
    """Output of every code as the zero level plus the weights of its set bits."""
    if len(weights) != BITS:
        raise MeasureError(f"{len(weights)} weights for {BITS} bits")
    return [zero + sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1) for code in range(CODES + 1)]


def step_dnl_lsb(weights: list[float], low: int = 511) -> float:
    """DNL of the step from code low to low + 1, with the LSB of the end points."""
    levels = superposed(weights)
    lsb = (levels[CODES] - levels[0]) / CODES
    if lsb <= 0.0:
        raise MeasureError("full code does not exceed code 0")
    return (levels[low + 1] - levels[low]) / lsb - 1.0


def inl_profile_lsb(transfer: list[float]) -> list[float]:
    """INL of each code against the line through the end points."""
    if len(transfer) < 3:
        raise MeasureError("a transfer needs at least three codes")
    if not all(math.isfinite(value) for value in transfer):
        raise MeasureError("transfer holds a value that is not finite")
    last = len(transfer) - 1
    lsb = (transfer[last] - transfer[0]) / last
    if lsb == 0.0:
        raise MeasureError("transfer has no span")
    return [(value - (transfer[0] + lsb * code)) / lsb for code, value in enumerate(transfer)]


def worst_inl_lsb(transfer: list[float]) -> tuple[float, int]:
    """Largest absolute INL and the code where it occurs."""
    profile = inl_profile_lsb(transfer)
    code = max(range(len(profile)), key=lambda index: abs(profile[index]))
    return abs(profile[code]), code


def line_through(low_level: float, low_current: float, high_level: float, high_current: float) -> tuple[float, float]:
    """Gain and input offset of the line through two (input, output) points.

    The offset is the input that the line adds, so output = gain x (input + offset).
    """
    if not all(math.isfinite(value) for value in (low_level, low_current, high_level, high_current)):
        raise MeasureError("a point of the line is not finite")
    if high_level <= low_level:
        raise MeasureError(f"levels {low_level:g} and {high_level:g} V do not rise")
    gain = (high_current - low_current) / (high_level - low_level)
    if gain <= 0.0:
        raise MeasureError("output does not rise with the input")
    return gain, low_current / gain - low_level


def pole_from_step(times: list[float], values: list[float], start: float, stop: float, final: float) -> float:
    """Time constant of the one pole that settles to 1% in the same time as the step from start.

    Samples after stop, where the input moves again, are left out.
    """
    if len(times) != len(values):
        raise MeasureError("waveform columns differ in length")
    if not times or times[-1] < stop:
        raise MeasureError(f"waveform ends before {stop:g} s")
    kept = [(moment, value) for moment, value in zip(times, values) if moment <= stop]
    settled = settle_time([moment for moment, _ in kept], [value for _, value in kept], start, final, SETTLE_BAND)
    return settled / math.log(1.0 / SETTLE_BAND)


def falls_at(volts: list[float], currents: list[float], reference: float, fall: float) -> float:
    """Lowest voltage of a rising sweep where the current drops below (1 - fall) x reference."""
    threshold = (1.0 - fall) * reference
    for index in range(1, len(volts)):
        if currents[index] < threshold <= currents[index - 1]:
            v0, v1 = volts[index - 1], volts[index]
            i0, i1 = currents[index - 1], currents[index]
            return v0 + (threshold - i0) * (v1 - v0) / (i1 - i0)
    raise MeasureError(f"current never falls by {100 * fall:g}% in the sweep")


def compliance_fit(volts: list[float], currents: list[float], reference_v: float) -> tuple[float, float]:
    """Compliance voltage (1% fall) and logistic width of a rising terminal-voltage sweep.

    The reference current is the one at reference_v on the sweep itself, so a
    steady charging current of the output node counts on both sides.
    """
    if len(volts) != len(currents) or len(volts) < 2:
        raise MeasureError("sweep is empty or its columns differ in length")
    if not all(math.isfinite(value) for value in volts + currents):
        raise MeasureError("sweep holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise MeasureError("terminal voltage does not rise through the sweep")
    if not volts[0] <= reference_v <= volts[-1]:
        raise MeasureError(f"sweep does not reach the reference {reference_v:g} V")
    reference = window_average(volts, currents, reference_v, min(reference_v + 1e-3, volts[-1]))
    if reference <= 0.0:
        raise MeasureError("no current at the reference voltage")
    above = [index for index, volt in enumerate(volts) if volt >= reference_v]
    tail_v = [volts[index] for index in above]
    tail_i = [currents[index] for index in above]
    first = falls_at(tail_v, tail_i, reference, COMPLIANCE_FALL)
    tenth = falls_at(tail_v, tail_i, reference, COMPLIANCE_WIDTH_FALL)
    # A logistic falls by 1% at ln 99 and by 10% at ln 9 widths below its middle
    width = (tenth - first) / math.log(11.0)
    if width <= 0.0:
        raise MeasureError("current falls by 10% before it falls by 1%")
    return first, width


def logistic_limit(volt: float, compliance: float, width: float) -> float:
    """The model's limit factor at a terminal voltage."""
    knee = compliance + width * math.log(99.0)
    return 0.5 * (1.0 - math.tanh(0.5 * (volt - knee) / width))


def error_pct(model: float, transistors: float) -> float:
    """Absolute difference of the model from the transistors, in % of the latter."""
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0.0:
        raise MeasureError(f"full scales {model:g} A and {transistors:g} A can't be compared")
    return 100.0 * abs(model - transistors) / transistors
