"""Offset and code-0 current of the V-I transfer."""

import os
import sys
from pathlib import Path

from funistim.measure import MeasureError, line_inl_lsb, read_measures, require

LOW_CODE = 32
HIGH_CODE = 1023
LSB_UA = 200.0 / HIGH_CODE
BLOCKS = ("buf", "att", "tap")
# Codes just above 0, where the mirror turns on again
LOW_CODES = (1, 2, 3)


def offset_lsb(low: float, high: float, low_code: int = LOW_CODE, high_code: int = HIGH_CODE) -> float:
    """Current at code 0 of the line through two held codes, in LSB of that line."""
    return -line_inl_lsb(low_code, low, high_code, high, 0, 0.0)


def zero_current(*currents: float) -> float:
    """Largest magnitude of the currents read at code 0."""
    if not currents:
        raise MeasureError("no current at code 0")
    return max(abs(current) for current in currents)


def block_error_lines(values: dict[str, float]) -> list[str]:
    """Buffer, attenuator and tap errors at the low code, in mV."""
    return [f"{name}_mv = {require(values, f'e_{name}_{LOW_CODE}') * 1e3:.4f}" for name in BLOCKS]


def offset_figures(values: dict[str, float]) -> list[str]:
    low = require(values, f"i_{LOW_CODE}")
    high = require(values, f"i_{HIGH_CODE}")
    zero = zero_current(require(values, "i_zero_first"), require(values, "i_zero_last"))
    dumped = zero_current(require(values, "m_zero_first"), require(values, "m_zero_last"))
    return [
        f"fs_ua = {high * 1e6:.4f}",
        f"lsb_na = {(high - low) / (HIGH_CODE - LOW_CODE) * 1e9:.4f}",
        f"offset_lsb = {offset_lsb(low, high):.4f}",
        f"zero_ua = {zero * 1e6:.6f}",
        f"zero_lsb = {zero * 1e6 / LSB_UA:.6f}",
        f"mirror_zero_ua = {dumped * 1e6:.4f}",
    ] + [f"code{code}_ua = {require(values, f'i_{code}') * 1e6:.4f}" for code in LOW_CODES] + block_error_lines(values)


def main(argv: list[str]) -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = read_measures((folder / "run.log").read_text())
        for line in offset_figures(values):
            print(line)
    except (OSError, MeasureError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
