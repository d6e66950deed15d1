"""Output compliance at low supply."""

import os
import sys

from funistim.measure import MeasureError
from funistim.trim import COMPLIANCE_LOAD_OHM, COMPLIANCE_VDD, run_search
from funistim.trim_bench import ELECTRODE_OHM, Setting, run_command
from funistim.trim_measure import compliance_error_pct


def corner_temperature() -> float:
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is not set to a number") from None


def compliance_figures(bench) -> list[str]:
    temp = corner_temperature()

    # Trim first, because the untrimmed full scale is not the one whose headroom counts
    print("searching the trim code at 27 C and 5.0 V", flush=True)
    result = run_search(bench)
    print(f"trim code {result.code}", flush=True)

    print(f"measuring full scale at {temp:g} C and {COMPLIANCE_VDD:g} V into both loads", flush=True)
    high = bench.full_scale(Setting(result.code, COMPLIANCE_VDD, temp, ELECTRODE_OHM))
    low = bench.full_scale(Setting(result.code, COMPLIANCE_VDD, temp, COMPLIANCE_LOAD_OHM))
    return [
        f"trim_code = {result.code}",
        f"fs_15k_ua = {high * 1e6:.4f}",
        f"fs_1k_ua = {low * 1e6:.4f}",
        f"error_pct = {compliance_error_pct(high, low):.4f}",
    ]


def main() -> int:
    return run_command(compliance_figures, "compliance bench")


if __name__ == "__main__":
    sys.exit(main())
