"""Full-scale trim procedure."""

import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from funistim.decks import DUT_LINES, ENABLE_LINES, SUPPLY_LINES, electrode_lines, logic_output_lines, trim_lines
from funistim.measure import NOMINAL_FS_A, MeasureError
from funistim.ngspice import Ngspice, SimulationError

TOP = Path(__file__).resolve().parent.parent / "cells" / "funistim.spice"

TRIM_BITS = 6
TRIM_MIDDLE = 32
TRIM_MAX = (1 << TRIM_BITS) - 1
FULL_CODE = 1023

TRIM_TEMP = 27.0
TRIM_VDD = 5.0
SUPPLIES = (4.5, 5.0, 5.5)
TEMPERATURES = (-20.0, 85.0)
ELECTRODE_OHM = 15e3
COMPLIANCE_LOAD_OHM = 1e3
COMPLIANCE_VDD = 4.5

START_NS = 300.0
HOLD_US = 6.5
WINDOW_US = 0.5
STEP_NS = 10.0

# The kit gives the res_high_po body a tc1 of 0.514e-3 and its heads none. A
# monitor that moves less than this per kelvin shows that a new temperature
# did not reach the devices.
MONITOR_TC_MIN = 2e-4


# Measurements

def window_average(times: list[float], values: list[float], start: float, stop: float) -> float:
    """Time-weighted mean of a sampled waveform between start and stop (trapezoids)."""
    if len(times) != len(values):
        raise MeasureError("time and value vectors differ in length")
    if not stop > start:
        raise MeasureError("averaging window is empty")
    if len(times) < 2 or times[0] > start or times[-1] < stop:
        raise MeasureError(f"waveform does not cover {start:g} s to {stop:g} s")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError("waveform holds a value that is not finite")

    def at(index: int, moment: float) -> float:
        t0, t1 = times[index], times[index + 1]
        if t1 == t0:
            return values[index + 1]
        return values[index] + (values[index + 1] - values[index]) * (moment - t0) / (t1 - t0)

    area = 0.0
    for index in range(len(times) - 1):
        t0, t1 = times[index], times[index + 1]
        if t1 <= start or t0 >= stop:
            continue
        left, right = max(t0, start), min(t1, stop)
        area += 0.5 * (at(index, left) + at(index, right)) * (right - left)
    return area / (stop - start)


def error_pct(current: float, target: float = NOMINAL_FS_A) -> float:
    """Signed error of a current against the target, in %."""
    if not math.isfinite(current):
        raise MeasureError("full scale is not finite")
    return 100.0 * (current - target) / target


def worst_error_pct(currents: list[float], target: float = NOMINAL_FS_A) -> float:
    """Largest absolute error against the target over several runs, in %."""
    if not currents:
        raise MeasureError("no full scale to judge")
    return max(abs(error_pct(current, target)) for current in currents)


def drift_pct(reference: float, currents: list[float]) -> float:
    """Largest absolute change from the reference full scale, in %."""
    if not currents:
        raise MeasureError("no full scale to compare")
    if not math.isfinite(reference) or reference <= 0.0:
        raise MeasureError(f"reference full scale {reference:g} A is not positive")
    return max(abs(error_pct(current, reference)) for current in currents)


def compliance_error_pct(high_load: float, low_load: float) -> float:
    """Full scale into the high load against the low load, in % of the latter."""
    if not (math.isfinite(high_load) and math.isfinite(low_load)) or low_load <= 0.0:
        raise MeasureError(f"full scales {high_load:g} A and {low_load:g} A can't be compared")
    return 100.0 * abs(high_load - low_load) / low_load


def check_monitor(reference: float, current: float, delta_k: float) -> None:
    """Fail unless a res_high_po monitor moved with the temperature change."""
    if not (math.isfinite(reference) and math.isfinite(current)) or reference <= 0.0:
        raise MeasureError("temperature monitor current is unusable")
    change = (current - reference) / reference
    if delta_k == 0.0:
        if abs(change) > 1e-6:
            raise MeasureError(f"temperature monitor moved {100 * change:.4f}% with no temperature change")
        return
    # A hotter resistor draws less current
    if -change / delta_k < MONITOR_TC_MIN:
        raise MeasureError(f"temperature monitor moved {100 * change:.4f}% over {delta_k:g} K")


# Search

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


def trim_steps_pct(currents: dict[int, float], codes: list[int]) -> list[float]:
    """Change of full scale for each one-code step, in % of the lower code's full scale."""
    if len(codes) < 2:
        raise MeasureError("a trim step needs two codes")
    steps = []
    for low, high in zip(codes, codes[1:]):
        if high != low + 1:
            raise MeasureError(f"codes {low} and {high} are not neighbours")
        if low not in currents or high not in currents:
            raise MeasureError(f"full scale of trim {low} or {high} is missing")
        steps.append(error_pct(currents[high], currents[low]))
    return steps


# Bench

def bench_deck(header: Path, netlist: Path, title: str = "trim bench") -> str:
    code_lines, ends = logic_output_lines([FULL_CODE], HOLD_US, start_ns=START_NS)
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        "",
    ] + SUPPLY_LINES + ["", "* logic outputs: enabled, positive"] + ENABLE_LINES + trim_lines(TRIM_MIDDLE)
    lines += code_lines
    lines += [""] + DUT_LINES + [""] + electrode_lines(f"{ELECTRODE_OHM:g}") + [
        "",
        "* temperature monitor",
        "vmonitor monitor 0 1",
        "xmonitor monitor 0 0 sky130_fd_pr__res_high_po w=1 l=20",
        "",
        "* The shared library falls back to Sparse 1.3 unless KLU is asked for, and runs slower.",
        ".options method=gear klu reltol=1e-4",
        ".save vprobe#branch vmonitor#branch ela",
        f".tran {STEP_NS:g}n {ends[-1] / 1000 + 0.05:g}u",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Setting:
    trim: int
    vdd: float
    temp: float
    load: float = ELECTRODE_OHM


class FullScaleBench:
    """The driver loaded once into ngspice and rerun at each setting."""

    def __init__(self, folder: Path, header: Path, netlist: Path, vddl: float, title: str = "trim bench",
                 spice=None):
        self.vddl = vddl
        self.cache: dict[Setting, float] = {}
        self.monitor_reference: tuple[float, float] | None = None
        self.runs = 0
        _, ends = logic_output_lines([FULL_CODE], HOLD_US, start_ns=START_NS)
        self.window = ((ends[-1] / 1000 - WINDOW_US) * 1e-6, ends[-1] * 1e-9)
        deck = folder / "bench.sp"
        deck.write_text(bench_deck(header, netlist, title))
        started = time.monotonic()
        self.spice = spice if spice is not None else Ngspice(folder / "ngspice.log")
        self.spice.load(deck)
        self.state: dict[str, float] = {}
        print(f"circuit loaded in {time.monotonic() - started:.1f} s", flush=True)

    def _set(self, key: str, value: float, command: str) -> None:
        if self.state.get(key) != value:
            self.spice.command(command)
            self.state[key] = value

    def apply(self, setting: Setting) -> None:
        for bit in range(TRIM_BITS):
            level = self.vddl if (setting.trim >> bit) & 1 else 0.0
            self._set(f"trim{bit}", level, f"alter vtrim{bit} dc={level:g}")
        self._set("vdd", setting.vdd, f"alter vdd dc={setting.vdd:g}")
        self._set("load", setting.load, f"alter rload resistance={setting.load:g}")
        self._set("temp", setting.temp, f"option temp={setting.temp:g}")

    def full_scale(self, setting: Setting) -> float:
        """Settled electrode current at full code, in A."""
        if setting in self.cache:
            return self.cache[setting]
        self.apply(setting)
        started = time.monotonic()
        self.spice.command("run")
        times = self.spice.vector("time")
        current = window_average(times, self.spice.vector("vprobe#branch"), *self.window)
        electrode = self.spice.vector("ela")[-1]
        monitor = self.spice.vector("vmonitor#branch")[-1]
        self.spice.command("destroy all")
        self.runs += 1
        self._check_temperature(setting.temp, monitor)
        self.cache[setting] = current
        print(f"run {self.runs}: trim {setting.trim}, {setting.vdd:g} V, {setting.temp:g} C, "
              f"{setting.load / 1e3:g} kohm: {current * 1e6:.3f} uA, ELA at {electrode:.3f} V "
              f"({time.monotonic() - started:.1f} s)", flush=True)
        return current

    def _check_temperature(self, temp: float, monitor: float) -> None:
        # ngspice reports the current into the source's positive node
        monitor = abs(monitor)
        if self.monitor_reference is None:
            self.monitor_reference = (temp, monitor)
            return
        reference_temp, reference = self.monitor_reference
        check_monitor(reference, monitor, temp - reference_temp)

    def close(self) -> None:
        self.spice.close()


def environment() -> tuple[Path, Path, Path, float]:
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise MeasureError(f"environment variable {missing} is not set") from None
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.8"))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder, vddl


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


def open_bench(title: str) -> FullScaleBench:
    header, netlist, folder, vddl = environment()
    return FullScaleBench(folder, header, netlist, vddl, title)


def run_command(figures, title: str, opener=open_bench) -> int:
    """Run a procedure on a fresh bench; print its figures, or fail with exit status 1."""
    started = time.monotonic()
    bench = None
    try:
        bench = opener(title)
        lines = figures(bench)
    except (SimulationError, ValueError, OSError) as error:
        print(f"{title} failed: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        if bench is not None:
            bench.close()
    for line in lines:
        print(line, flush=True)
    runs = bench.runs if bench is not None else 0
    print(f"{title}: {runs} runs in {time.monotonic() - started:.1f} s", flush=True)
    return 0


def main() -> int:
    return run_command(trim_figures, "trim bench")


if __name__ == "__main__":
    sys.exit(main())
