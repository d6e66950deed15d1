"""Trim code search."""

import math
from dataclasses import dataclass

from funistim.measure import NOMINAL_FS_A, MeasureError

TRIM_BITS = 6
TRIM_MIDDLE = 32
TRIM_MAX = (1 << TRIM_BITS) - 1


@dataclass
class TrimResult:
    code: int
    low: int
    currents: dict[int, float]


def search_trim(measure, target: float = NOMINAL_FS_A, bits: int = TRIM_BITS) -> TrimResult:
    """Binary search of a trim code whose full scale rises with the code.

    Each bit from the top is kept when the full scale stays at or below the
    target, which leaves the bracket (low, low + 1). The better of its two
    codes is chosen.
    """
    top = (1 << bits) - 1
    currents: dict[int, float] = {}

    def at(code: int) -> float:
        if code not in currents:
            value = measure(code)
            if not math.isfinite(value) or value <= 0.0:
                raise MeasureError(f"trim {code} gave a full scale of {value:g} A")
            currents[code] = value
        return currents[code]

    low = 0
    for bit in reversed(range(bits)):
        trial = low | (1 << bit)
        if at(trial) <= target:
            low = trial
    high = min(low + 1, top)

    # Check the polarity on the last step, which a falling trim would end at
    below = min(low, top - 1)
    if at(below + 1) <= at(below):
        raise MeasureError(f"full scale does not rise from trim {below} to {below + 1}")

    code = min((low, high), key=lambda candidate: abs(at(candidate) - target))
    return TrimResult(code, low, currents)


def step_codes(low: int, top: int = TRIM_MAX) -> list[int]:
    """The final bracket and one code on either side, within range."""
    return [code for code in range(low - 1, low + 3) if 0 <= code <= top]
