"""Model bench: parameters from block runs, the trimmed model against the transistors."""

import json
import subprocess
import sys
from pathlib import Path

from funistim.measure import CODES, MeasureError
from funistim.model_bench import (
    VI_LOW_CODE,
    ModelBench,
    ModelParameters,
    ModelRuns,
    check_monitors,
    run_with_spice,
    vi_timing,
)
from funistim.model_measure import (
    bit_weights,
    compliance_fit,
    error_pct,
    line_through,
    logistic_limit,
    pole_from_step,
    worst_inl_lsb,
)
from funistim.trim import TRIM_TEMP, TRIM_VDD
from funistim.trim_bench import FullScaleBench, Setting
from funistim.trim_search import search_trim

SOURCE = Path(__file__).resolve().parent.parent / "model" / "funistim.va"


def compile_model(folder: Path) -> Path:
    """Build the model with OpenVAF into the run folder."""
    target = folder / "funistim.osdi"
    try:
        result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True,
                                timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"openvaf did not run: {error}") from None
    if result.returncode != 0 or not target.is_file():
        raise MeasureError(f"openvaf failed: {result.stderr.strip() or result.stdout.strip()}")
    return target


def measure_parameters(bench: ModelBench) -> ModelParameters:
    """Every model parameter from block runs at 27 C and 5.0 V."""
    print("measuring the DAC bit weights", flush=True)
    levels = bench.dac_levels(TRIM_VDD, TRIM_TEMP)
    weights = bit_weights(levels)
    zero, full = levels[0], levels[CODES]
    low = zero + sum(weight for bit, weight in enumerate(weights) if (VI_LOW_CODE >> bit) & 1)

    print("measuring the compliance of the converter at the full code", flush=True)
    volts, amps = bench.compliance_sweep(full, TRIM_VDD, TRIM_TEMP)
    compliance, width = compliance_fit(volts, amps, 1.5)

    print("measuring the converter's gain, offset and step", flush=True)
    run = bench.vi_run(full, low, TRIM_VDD, TRIM_TEMP)
    # Take the limit at the run's own terminal voltage out of the gain, since the model applies it again
    limit = logistic_limit(run["terminal_high"], compliance, width)
    gain, vi_offset = line_through(low, run["low"], full, run["high"] / limit)
    timing = vi_timing()
    pole = pole_from_step(run["times"], run["current"], timing.high_start, timing.high_window[1], run["high"])
    return ModelParameters(weights, zero, full, gain, vi_offset + zero, compliance, width, TRIM_VDD, pole)


def write_records(folder: Path, parameters: ModelParameters, trim: int, transfer: list[float],
                  figures: dict[str, float]) -> None:
    record = {
        "conditions": {"temp_c": TRIM_TEMP, "vdd_v": TRIM_VDD},
        "weights_v": parameters.weights,
        "dac_zero_v": parameters.zero,
        "dac_full_v": parameters.full,
        "gain_a_per_v": parameters.gain,
        "offset_v": parameters.offset,
        "compliance_v": parameters.compliance,
        "compliance_width_v": parameters.compliance_width,
        "compliance_vdd_v": parameters.compliance_vdd,
        "pole_s": parameters.pole,
        "trim_code": trim,
        "figures": figures,
    }
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=2) + "\n")
    lines = ["code,current_a"] + [f"{code},{current:.9e}" for code, current in enumerate(transfer)]
    (folder / "transfer.csv").write_text("\n".join(lines) + "\n")


def model_figures(spice, folder: Path, header: Path, netlist: Path, vddl: float) -> list[str]:
    osdi = compile_model(folder)
    spice.command(f"osdi {osdi}")

    bench = ModelBench(spice, folder, header, netlist)
    parameters = measure_parameters(bench)
    lsb = (parameters.full - parameters.zero) / CODES

    print("searching the trim code on the model at 27 C and 5.0 V", flush=True)
    runs = ModelRuns(spice, folder, parameters, vddl, TRIM_VDD)
    result = search_trim(runs.full_scale)
    model_fs = result.currents[result.code]
    print(f"model trim code {result.code}", flush=True)

    print("measuring the model's transfer over every code", flush=True)
    transfer = runs.transfer(result.code)
    inl, inl_code = worst_inl_lsb(transfer)

    print(f"running the transistors at trim {result.code}", flush=True)
    transistors = FullScaleBench(folder, header, netlist, vddl, "model bench", spice=spice)
    transistor_fs = transistors.full_scale(Setting(result.code, TRIM_VDD, TRIM_TEMP))
    bench.monitors["full scale"] = transistors.monitor_reference[1]
    check_monitors(bench.monitors)

    figures = {
        "fs_error_pct": error_pct(model_fs, transistor_fs),
        "fs_model_ua": model_fs * 1e6,
        "fs_transistor_ua": transistor_fs * 1e6,
        "trim_code": result.code,
        "gain": parameters.gain * 1e6,
        "offset_lsb": parameters.offset / lsb,
        "compliance_v": parameters.compliance,
        "compliance_width_v": parameters.compliance_width,
        "pole_ns": parameters.pole * 1e9,
        "inl_lsb": inl,
        "inl_code": inl_code,
    }
    write_records(folder, parameters, result.code, transfer, figures)
    weights = ", ".join(f"{weight / lsb:.4f}" for weight in parameters.weights)
    print(f"bit weights in LSB: {weights}", flush=True)
    return [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"
            for name, value in figures.items()]


def main() -> int:
    return run_with_spice(model_figures, "model bench")


if __name__ == "__main__":
    sys.exit(main())
