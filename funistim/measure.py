"""Measurements of the whole-driver benches."""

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
