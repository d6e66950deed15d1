"""Full-scale trim procedure."""

import sys

from funistim.trim_bench import Setting, run_command
from funistim.trim_measure import drift_pct, error_pct, trim_steps_pct, worst_error_pct
from funistim.trim_search import TRIM_MIDDLE, TrimResult, search_trim, step_codes

TRIM_TEMP = 27.0
TRIM_VDD = 5.0
SUPPLIES = (4.5, 5.0, 5.5)
TEMPERATURES = (-20.0, 85.0)
COMPLIANCE_LOAD_OHM = 1e3
COMPLIANCE_VDD = 4.5


def run_search(bench) -> TrimResult:
    """Trim search at 27 C and 5.0 V into the 15 kohm electrode."""
    return search_trim(lambda code: bench.full_scale(Setting(code, TRIM_VDD, TRIM_TEMP)))


def trim_figures(bench) -> list[str]:
    """The whole procedure, as 'name = value' lines."""
    print("searching the trim code at 27 C and 5.0 V", flush=True)
    result = run_search(bench)
    before = result.currents[TRIM_MIDDLE]
    print(f"trim code {result.code}, bracket {result.low} to {result.low + 1}", flush=True)

    print("measuring the trim steps around the bracket", flush=True)
    codes = step_codes(result.low)
    currents = {code: bench.full_scale(Setting(code, TRIM_VDD, TRIM_TEMP)) for code in codes}
    steps = trim_steps_pct(currents, codes)

    print("measuring the trimmed full scale at each supply", flush=True)
    supplied = {vdd: bench.full_scale(Setting(result.code, vdd, TRIM_TEMP)) for vdd in SUPPLIES}

    print("measuring the trimmed full scale at -20 C and 85 C", flush=True)
    heated = {temp: bench.full_scale(Setting(result.code, TRIM_VDD, temp)) for temp in TEMPERATURES}

    after = supplied[TRIM_VDD]
    print(f"full-scale error {error_pct(before):+.3f}% at trim {TRIM_MIDDLE} before trim, "
          f"{worst_error_pct(list(supplied.values())):.3f}% worst of 4.5, 5.0 and 5.5 V at trim {result.code} after",
          flush=True)
    return [
        f"fs_before_ua = {before * 1e6:.4f}",
        f"fs_error_before_pct = {error_pct(before):.4f}",
        f"trim_code = {result.code}",
        f"fs_after_ua = {after * 1e6:.4f}",
        f"fs_4v5_ua = {supplied[4.5] * 1e6:.4f}",
        f"fs_5v5_ua = {supplied[5.5] * 1e6:.4f}",
        f"fs_error_after_pct = {worst_error_pct(list(supplied.values())):.4f}",
        f"fs_cold_ua = {heated[-20.0] * 1e6:.4f}",
        f"fs_hot_ua = {heated[85.0] * 1e6:.4f}",
        f"drift_pct = {drift_pct(after, list(heated.values())):.4f}",
        f"step_min_pct = {min(steps):.4f}",
        f"step_max_pct = {max(steps):.4f}",
    ]


def main() -> int:
    return run_command(trim_figures, "trim bench")


if __name__ == "__main__":
    sys.exit(main())
