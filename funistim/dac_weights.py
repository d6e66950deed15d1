"""DAC bit weights at the corner."""

import sys

from funistim.measure import CODES, MeasureError, dnl_lsb, require
from funistim.model_bench import ModelBench, run_with_spice
from funistim.model_measure import bit_weights, superposed


def weight_figures(levels: dict[int, float]) -> list[str]:
    weights = bit_weights(levels)
    zero, low, high, full = (require({str(code): value for code, value in levels.items()}, str(code))
                             for code in (0, 511, 512, CODES))
    lsb = (full - zero) / CODES
    if lsb <= 0.0:
        raise MeasureError("the full code does not exceed code 0")
    return [
        f"dnl_511_lsb = {dnl_lsb(zero, full, low, high):.5f}",
        f"msb_error_lsb = {weights[-1] / lsb - 512:.4f}",
        f"superposition_lsb = {(full - superposed(weights, zero)[CODES]) / lsb:.4f}",
        f"zero_mv = {zero * 1e3:.4f}",
        f"full_v = {full:.5f}",
    ]


def dac_figures(spice, folder, header, netlist, vddl) -> list[str]:
    return weight_figures(ModelBench(spice, folder, header, netlist).dac_levels())


def main() -> int:
    return run_with_spice(dac_figures, "dac_weights bench")


if __name__ == "__main__":
    sys.exit(main())
