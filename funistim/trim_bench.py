"""Full-scale bench driver of the trim procedure."""

import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from funistim.decks import DUT_LINES, ENABLE_LINES, SUPPLY_LINES, electrode_lines, logic_output_lines, trim_lines
from funistim.measure import MeasureError
from funistim.ngspice import Ngspice, SimulationError
from funistim.trim_measure import check_monitor, window_average
from funistim.trim_search import TRIM_BITS, TRIM_MIDDLE

TOP = Path(__file__).resolve().parent.parent / "cells" / "funistim.spice"

FULL_CODE = 1023
ELECTRODE_OHM = 15e3

START_NS = 300.0
HOLD_US = 6.5
WINDOW_US = 0.5
STEP_NS = 10.0
# Let the settled part of the phase take 50 ns steps, as the model's full-scale bench does
MAX_STEP_NS = 50.0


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
        ".options method=gear klu reltol=1e-4 trtol=20",
        ".save vprobe#branch vmonitor#branch ela",
        f".tran {STEP_NS:g}n {ends[-1] / 1000 + 0.05:g}u 0 {MAX_STEP_NS:g}n",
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
