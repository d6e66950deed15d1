"""Figures computed after a whole-driver bench run."""

import os
import sys
from pathlib import Path

from funistim import decks, offset
from funistim.measure import (
    MeasureError,
    dnl_lsb,
    frame_errors,
    line_inl_lsb,
    mismatch_pct,
    peak_average,
    peak_ratio,
    read_measures,
    require,
    settle_time,
    supply_power_mw,
    worst_magnitude,
)


def lowest_terminal(values: dict[str, float]) -> float:
    """Lower of the two terminals' lowest voltages."""
    return min(require(values, "vmin_ela"), require(values, "vmin_elb"))


def function_figures(values: dict[str, float], folder: Path) -> list[str]:
    currents = [(step.name, step.expect, require(values, f"i_{step.name}")) for step in decks.FUNCTION_STEPS]
    full_scale = currents[0][2]
    lowest = lowest_terminal(values)
    errors = frame_errors(full_scale, currents[1:], lowest)
    lines = [f"frame error: {error}" for error in errors]
    lines += [f"fs_ua = {full_scale * 1e6:.4f}", f"vmin_v = {lowest:.4f}", f"errors = {len(errors)}"]
    return lines


def read_columns(path: Path, count: int) -> list[list[float]]:
    """Columns of an ngspice wrdata file written with wr_singlescale, time first."""
    columns: list[list[float]] = [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise MeasureError(f"{path.name} line {number} has {len(fields)} columns, not {count}")
        try:
            for column, field in zip(columns, fields):
                column.append(float(field))
        except ValueError as error:
            raise MeasureError(f"{path.name} line {number} is not numeric") from error
    if not columns[0]:
        raise MeasureError(f"{path.name} holds no data")
    return columns


def settle_figures(values: dict[str, float], folder: Path) -> list[str]:
    times, currents = read_columns(folder / "settle.dat", 2)
    lines, worst, worst_ratio = [], 0.0, 0.0
    for step in decks.SETTLE_STEPS:
        if step.expect == 0.0:
            continue
        final = require(values, f"i_{step.name}")
        start = require(values, f"t_{step.name}")
        stop = decks.measure_time_us(step) * 1e-6
        window = [(t, i) for t, i in zip(times, currents) if t <= stop]
        time = settle_time([t for t, _ in window], [i for _, i in window], start, final)
        lines.append(f"time_{step.name}_us = {time * 1e6:.4f}")
        worst = max(worst, time)
        ratio = peak_ratio(times, currents, start, stop, final)
        lines.append(f"peak_ratio_{step.name} = {ratio:.4f}")
        worst_ratio = max(worst_ratio, ratio)
    lines.append(f"time_us = {worst * 1e6:.4f}")
    lines.append(f"peak_ratio = {worst_ratio:.4f}")
    return lines


def balance_figures(values: dict[str, float], folder: Path) -> list[str]:
    positive = require(values, "i_pos")
    negative = require(values, "i_neg")
    net = require(values, "q_net")
    phase = require(values, "q_pos")
    return [
        f"net_charge_pc = {net * 1e12:.4f}",
        f"net_charge_pct = {100.0 * net / phase:.4f}",
        f"mismatch_pct = {mismatch_pct(positive, negative):.4f}",
    ]


def power_figures(values: dict[str, float], folder: Path) -> list[str]:
    power = supply_power_mw(
        require(values, "v_vdd"), require(values, "i_vdd"),
        require(values, "v_vddl"), require(values, "i_vddl"),
        3.3, require(values, "i_vref"), require(values, "i_out"),
    )
    return [f"supply_mw = {power:.4f}"]


def dnl_figures(values: dict[str, float], folder: Path) -> list[str]:
    current = {code: require(values, f"i_{code}") for code in decks.DNL_CODES}
    zero, full = current[0], current[1023]
    low, high = offset.LOW_CODE, offset.HIGH_CODE
    inl = {code: line_inl_lsb(low, current[low], high, current[high], code, current[code])
           for code in decks.DNL_INL_CODES}
    worst_code, worst_inl = worst_magnitude(inl)
    current_swing = {code: require(values, f"pp_i_{code}") for code in decks.DNL_CODES}
    buffer_swing = {code: require(values, f"pp_buf_{code}") for code in decks.DNL_CODES}
    lines = [
        f"lsb_na = {(full - zero) / 1023 * 1e9:.4f}",
        f"dnl_512_lsb = {dnl_lsb(zero, full, current[511], current[512]):.4f}",
        f"offset_lsb = {offset.offset_lsb(current[low], current[high]):.4f}",
        f"zero_ua = {abs(zero) * 1e6:.6f}",
    ]
    lines += [f"inl_{code}_lsb = {value:.4f}" for code, value in inl.items()]
    lines.append(f"inl_lsb = {worst_inl:.4f}")
    lines.append(f"inl_worst_code = {worst_code}")
    lines += [f"i_pp_{code}_ua = {value * 1e6:.4f}" for code, value in current_swing.items()]
    lines += [f"buf_pp_{code}_mv = {value * 1e3:.4f}" for code, value in buffer_swing.items()]
    lines.append(f"i_pp_ua = {max(current_swing.values()) * 1e6:.4f}")
    lines.append(f"buf_pp_mv = {max(buffer_swing.values()) * 1e3:.4f}")
    return lines + offset.block_error_lines(values)


def startup_figures(values: dict[str, float], folder: Path) -> list[str]:
    times, buffer_bias, vi_bias, electrode = read_columns(folder / "startup.dat", 4)
    lines, worst = [], 0.0
    for case, final_us in decks.STARTUP_FINAL_US.items():
        start = require(values, f"t_{case}")
        for name, current in (("buf", buffer_bias), ("vi", vi_bias)):
            final = require(values, f"ib_{name}_{case}")
            window = [(t, i) for t, i in zip(times, current) if t <= final_us * 1e-6]
            time = settle_time([t for t, _ in window], [i for _, i in window], start, final,
                               tolerance=0.05, inside_at_start=True)
            lines.append(f"time_{name}_{case}_us = {time * 1e6:.4f}")
            worst = max(worst, time)
    peaks = {}
    for name in ("peak_vddl_off", "peak_vdd_off", "peak_vdd_return", "peak_vdd_rise_a", "peak_vdd_rise_b"):
        peaks[name] = max(abs(require(values, f"{name}_max")), abs(require(values, f"{name}_min")))
        lines.append(f"{name}_ua = {peaks[name] * 1e6:.4f}")
    rise = max(peaks["peak_vdd_rise_a"], peaks["peak_vdd_rise_b"])
    lines.append(f"peak_vdd_rise_ua = {rise * 1e6:.4f}")
    width = decks.STARTUP_AVERAGE_US * 1e-6
    average = max(peak_average(times, electrode, begin * 1e-6, end * 1e-6, width) for begin, end in decks.STARTUP_RISE_US)
    lines.append(f"vdd_rise_ua = {average * 1e6:.4f}")
    lines.append(f"i_pulse_ua = {require(values, 'i_pulse') * 1e6:.4f}")
    lowest = lowest_terminal(values)
    lines.append(f"vmin_v = {lowest:.4f}")
    vref = max(abs(require(values, "vref_peak_max")), abs(require(values, "vref_peak_min")))
    lines.append(f"vref_peak_ma = {vref * 1e3:.4f}")
    ramp = max(abs(require(values, "vref_ramp_max")), abs(require(values, "vref_ramp_min")))
    lines.append(f"vref_ramp_peak_ma = {ramp * 1e3:.4f}")
    lines.append(f"time_us = {worst * 1e6:.4f}")
    return lines


def cut_figures(cut: decks.Cut):
    def figures(values: dict[str, float], folder: Path) -> list[str]:
        peak = max(abs(require(values, f"{cut.peak}_max")), abs(require(values, f"{cut.peak}_min")))
        lowest = lowest_terminal(values)
        return [
            f"{cut.peak}_ua = {peak * 1e6:.4f}",
            f"i_pulse_ua = {require(values, 'i_pulse') * 1e6:.4f}",
            f"vmin_v = {lowest:.4f}",
        ]
    return figures


def sag_figures(values: dict[str, float], folder: Path) -> list[str]:
    peak = max(abs(require(values, "peak_sag_max")), abs(require(values, "peak_sag_min")))
    lowest = lowest_terminal(values)
    return [
        f"i_pulse_ua = {require(values, 'i_pulse') * 1e6:.4f}",
        f"sag_ua = {abs(require(values, 'i_sag')) * 1e6:.4f}",
        f"peak_sag_ua = {peak * 1e6:.4f}",
        f"i_after_ua = {require(values, 'i_after') * 1e6:.4f}",
        f"vmin_v = {lowest:.4f}",
    ]


FIGURES = {
    "function": function_figures,
    "settle": settle_figures,
    "balance": balance_figures,
    "power": power_figures,
    "dnl": dnl_figures,
    "startup": startup_figures,
    **{cut.bench: cut_figures(cut) for cut in decks.CUTS},
    "startup_sag": sag_figures,
}


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in FIGURES:
        print(f"usage: python3 -m funistim.post {{{','.join(FIGURES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = read_measures((folder / "run.log").read_text())
        for line in FIGURES[argv[1]](values, folder):
            print(line)
    except (OSError, MeasureError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
