"""DAC bit weights at the corner."""

import sys
import time

from funistim.measure import CODES, MeasureError, dnl_lsb, require
from funistim.model_bench import ModelBench
from funistim.model_measure import bit_weights, superposed
from funistim.ngspice import Ngspice, SimulationError
from funistim.trim_bench import environment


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


def main() -> int:
    started = time.monotonic()
    spice = None
    try:
        header, netlist, folder, _ = environment()
        spice = Ngspice(folder / "ngspice.log")
        lines = weight_figures(ModelBench(spice, folder, header, netlist).dac_levels())
    except (SimulationError, ValueError, OSError) as error:
        print(f"dac_weights bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        if spice is not None:
            spice.close()
    for line in lines:
        print(line, flush=True)
    print(f"dac_weights bench: {time.monotonic() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
