"""Block runs and model runs of the model bench."""

import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from funistim.decks import CORE_ROUTE_LINES, ENABLE_LINES, electrode_lines, logic_output_lines, trim_lines
from funistim.measure import CODES, MeasureError
from funistim.model_measure import BITS, code_levels
from funistim.ngspice import Ngspice, SimulationError
from funistim.trim_bench import ELECTRODE_OHM, FULL_CODE, HOLD_US, START_NS, WINDOW_US, environment
from funistim.trim_measure import window_average
from funistim.trim_search import TRIM_BITS, TRIM_MIDDLE

# Codes of the DAC run, each after a reset as the logic makes it
DAC_CODES = [0] + [1 << bit for bit in range(BITS)] + [511, CODES]
DAC_HOLD_US = 0.6
DAC_WINDOW_US = 0.2

# V-I run: full scale from idle, as the trim bench applies its code, then a low level
VI_LOW_CODE = 64

# Compliance run: terminal voltage held, then ramped towards VDD
RAMP_HOLD_US = 3.0
RAMP_US = 8.0
RAMP_FROM_V = 1.0
RAMP_TO_V = 4.8
RAMP_REFERENCE_V = 1.5

# Model transfer: one code per slot of this many poles
TRANSFER_SLOT_POLES = 8.0

MONITOR_LINES = [
    "* temperature monitor",
    "vmonitor monitor 0 1",
    "xmonitor monitor 0 0 sky130_fd_pr__res_high_po w=1 l=20",
]
SIMULATION_LINES = [
    "* The shared library falls back to Sparse 1.3 unless KLU is asked for, and runs slower.",
    ".options method=gear klu reltol=1e-4",
]
REFERENCE_LINES = [
    "* reference",
    "vref vref_src 0 3.3",
    "rref vref_src VREF 100",
]
ARM_LINES = [
    "* bridge gate open after the start, as the H-bridge raises it",
    "varm arm_src 0 pwl(0 0 200n 0 202n {vdd})",
    "rarm arm_src arm_ok 50",
    "carm arm_ok 0 2p",
]
# The buffer, the V-I converter and the H-bridge as the analog top connects them
VI_CHAIN_LINES = [
    "xbias VDD VDDL 0 ib_buf ib_vi bias_ok vddl_ok bias",
    "xbuf VDD 0 ib_buf vdac vbuf vbuf buffer",
    "xvi VDD VDDL 0 ib_vi vbuf trim0 trim1 trim2 trim3 trim4 trim5 imirror vi_tap vi_tap vi_att vi_att vi",
    "xhb VDD VDDL 0 en dir armed short bias_ok vddl_ok imirror ELA ELB arm_ok vddl_ok_l hbridge",
    "",
    *CORE_ROUTE_LINES,
]


def deck_head(title: str, header: Path, netlist: Path) -> list[str]:
    return [f"* {title}", f".include {header}", f".include {netlist}", "", "* supplies",
            "vdd VDD 0 {vdd}", "vddl VDDL 0 {vddl}", ""]


def dac_deck(header: Path, netlist: Path) -> tuple[str, dict[int, tuple[float, float]]]:
    """DAC loaded by the buffer, with every code of DAC_CODES after its own reset."""
    code_lines, ends = logic_output_lines(DAC_CODES, DAC_HOLD_US)
    lines = deck_head("DAC weight run", header, netlist) + REFERENCE_LINES + [""] + ARM_LINES
    lines += ["", "* logic outputs, each code after its reset"] + code_lines
    lines += [
        "",
        "* DAC into the buffer",
        "xbias VDD VDDL 0 ib_buf ib_vi bias_ok vddl_ok bias",
        "xdac VDD VDDL 0 VREF code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 dac_rst arm_ok vdac dac",
        "xbuf VDD 0 ib_buf vdac vbuf vbuf buffer",
        "cw_vbuf vbuf 0 50f",
        "",
    ] + MONITOR_LINES + [""] + SIMULATION_LINES + [
        ".save vdac vmonitor#branch",
        f".tran 10n {ends[-1] / 1000 + 0.05:g}u 0 20n",
        ".end",
    ]
    windows = {code: ((end / 1000 - DAC_WINDOW_US) * 1e-6, end * 1e-9) for code, end in zip(DAC_CODES, ends)}
    return "\n".join(lines) + "\n", windows


def level_source(levels: list[tuple[float, float]]) -> str:
    """PWL of a DAC-level source that steps to each (time in ns, volts) in 2 ns."""
    points = ["0 0"]
    last = 0.0
    for start_ns, volts in levels:
        points.append(f"{start_ns:g}n {last:.6g}")
        points.append(f"{start_ns + 2:g}n {volts:.6g}")
        last = volts
    return "vlevel level_src 0 pwl(" + " ".join(points) + ")"


@dataclass(frozen=True)
class ViTiming:
    """Windows of the V-I run, in s."""

    high_start: float
    high_window: tuple[float, float]
    low_window: tuple[float, float]


def vi_timing() -> ViTiming:
    high_ns = START_NS + 350.0
    low_ns = high_ns + HOLD_US * 1000.0
    end_ns = low_ns + HOLD_US * 1000.0
    return ViTiming(high_ns * 1e-9,
                    ((low_ns / 1000 - WINDOW_US) * 1e-6, low_ns * 1e-9),
                    ((end_ns / 1000 - WINDOW_US) * 1e-6, end_ns * 1e-9))


def vi_deck(header: Path, netlist: Path, high: float, low: float) -> str:
    """Buffer, V-I converter and bridge from DAC-level inputs into the electrode."""
    timing = vi_timing()
    lines = deck_head("V-I gain run", header, netlist)
    lines += [
        "* The DAC output as a source with the array's 3.2 pF behind 1 kohm: the full code",
        "* at the time the trim bench applies it, then a low code.",
        level_source([(timing.high_start * 1e9, high), (timing.high_window[1] * 1e9, low)]),
        "rlevel level_src vdac 1k",
        "clevel vdac 0 3.2p",
        "",
        "* logic outputs: enabled, positive, middle trim",
    ] + ENABLE_LINES + trim_lines(TRIM_MIDDLE) + ["", *VI_CHAIN_LINES, ""]
    lines += electrode_lines(f"{ELECTRODE_OHM:g}") + [
        "",
    ] + MONITOR_LINES + [""] + SIMULATION_LINES + [
        ".save vprobe#branch vmonitor#branch ela elb",
        f".tran 10n {timing.low_window[1] * 1e6 + 0.05:g}u 0 20n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ramp_times() -> tuple[float, float]:
    start = RAMP_HOLD_US * 1e-6
    return start, start + RAMP_US * 1e-6


def compliance_deck(header: Path, netlist: Path, high: float) -> str:
    """The converter at the full code into a terminal voltage that rises towards VDD."""
    start, stop = ramp_times()
    lines = deck_head("compliance run", header, netlist)
    lines += [
        "* the full code from the DAC, as a source behind 1 kohm",
        f"vlevel level_src 0 {high:.6g}",
        "rlevel level_src vdac 1k",
        "clevel vdac 0 3.2p",
        "",
        "* logic outputs: enabled, positive, middle trim",
    ] + ENABLE_LINES + trim_lines(TRIM_MIDDLE) + ["", *VI_CHAIN_LINES, "",
        "* terminal voltage, ELA above ELB",
        f"vforce ELA ELB pwl(0 {RAMP_FROM_V:g} {start * 1e6:g}u {RAMP_FROM_V:g} {stop * 1e6:g}u {RAMP_TO_V:g})",
        "rfloat ELB 0 100meg",
        "",
    ] + MONITOR_LINES + [""] + SIMULATION_LINES + [
        ".save vforce#branch vmonitor#branch ela elb",
        f".tran 10n {stop * 1e6 + 0.05:g}u 0 20n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class ModelParameters:
    weights: list[float]
    zero: float
    full: float
    gain: float
    offset: float
    compliance: float
    compliance_width: float
    compliance_vdd: float
    pole: float

    def model_line(self) -> str:
        values = {f"w{bit}": weight for bit, weight in enumerate(self.weights)}
        values.update(gain=self.gain, offset=self.offset, compliance=self.compliance,
                      compliance_vdd=self.compliance_vdd, compliance_width=self.compliance_width, pole=self.pole)
        text = " ".join(f"{name}={value:.9g}" for name, value in values.items())
        return f".model funistim_fit funistim_model {text}"


MODEL_DUT = [
    "ndut VDD VDDL 0 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 en dir",
    "+ trim0 trim1 trim2 trim3 trim4 trim5 ELA ELB funistim_fit",
]


def model_head(title: str, parameters: ModelParameters, vdd: float, vddl: float) -> list[str]:
    return [
        f"* {title}",
        f".param vdd={vdd:g} vddl={vddl:g}",
        "",
        "* supplies",
        "vdd VDD 0 {vdd}",
        "vddl VDDL 0 {vddl}",
        "",
        parameters.model_line(),
        *MODEL_DUT,
        "",
        "* electrode, current probed at ELA",
        "vprobe ELA ela_load 0",
        f"rload ela_load ELB {ELECTRODE_OHM:g}",
        "cload ela_load ELB 100p",
        "rfloat ELB 0 100meg",
        "",
        "* logic outputs: enabled, positive",
    ] + ENABLE_LINES + trim_lines(TRIM_MIDDLE)


def model_full_scale_deck(parameters: ModelParameters, vdd: float, vddl: float) -> str:
    """The model at the full code with the trim bench's timing."""
    code_lines, ends = logic_output_lines([FULL_CODE], HOLD_US, start_ns=START_NS)
    lines = model_head("model full-scale run", parameters, vdd, vddl) + code_lines + [
        "",
        ".save vprobe#branch ela",
        f".tran 10n {ends[-1] / 1000 + 0.05:g}u 0 50n",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transfer_slot(pole: float) -> float:
    return TRANSFER_SLOT_POLES * pole


def model_transfer_deck(parameters: ModelParameters, vdd: float, vddl: float, trim: int) -> str:
    """The model counting through every code, one slot each, at a trim code."""
    slot = transfer_slot(parameters.pole)
    edge = min(2e-9, slot / 100)
    lines = model_head("model transfer run", parameters, vdd, vddl)
    lines = [line for line in lines if not line.startswith("vtrim")] + trim_lines(trim)
    lines += ["", "* count through the codes, bit k toggling every 2^k slots"]
    for bit in range(BITS):
        width = (1 << bit) * slot
        lines.append(f"vcode{bit} code{bit} 0 pulse(0 {{vddl}} {width:.9g} {edge:.3g} {edge:.3g} "
                     f"{width - edge:.9g} {2 * width:.9g})")
    lines += [
        "",
        ".save vprobe#branch",
        f".tran {slot / 20:.6g} {(CODES + 1) * slot:.9g} 0 {slot / 8:.6g}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transfer_windows(pole: float) -> dict[int, tuple[float, float]]:
    slot = transfer_slot(pole)
    return {code: ((code + 0.8) * slot, (code + 0.98) * slot) for code in range(CODES + 1)}


class ModelBench:
    """Block runs and model runs in one ngspice, with the kit's models parsed once a deck."""

    def __init__(self, spice, folder: Path, header: Path, netlist: Path):
        self.spice = spice
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.monitors: dict[str, float] = {}

    def _run(self, name: str, deck: str, vdd: float | None, temp: float | None) -> float:
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        started = time.monotonic()
        self.spice.load(path)
        if vdd is not None:
            self.spice.command(f"alter vdd dc={vdd:g}")
        if temp is not None:
            self.spice.command(f"option temp={temp:g}")
        self.spice.command("run")
        return time.monotonic() - started

    def _monitor(self, name: str) -> None:
        self.monitors[name] = abs(self.spice.vector("vmonitor#branch")[-1])

    def dac_levels(self, vdd: float | None = None, temp: float | None = None) -> dict[int, float]:
        deck, windows = dac_deck(self.header, self.netlist)
        seconds = self._run("dac_run", deck, vdd, temp)
        levels = code_levels(self.spice.vector("time"), self.spice.vector("vdac"), windows)
        self._monitor("dac")
        self.spice.command("destroy all")
        print(f"DAC run: {len(levels)} codes in {seconds:.1f} s", flush=True)
        return levels

    def vi_run(self, high: float, low: float, vdd: float, temp: float) -> dict[str, object]:
        seconds = self._run("vi_run", vi_deck(self.header, self.netlist, high, low), vdd, temp)
        timing = vi_timing()
        times = self.spice.vector("time")
        current = self.spice.vector("vprobe#branch")
        ela, elb = self.spice.vector("ela"), self.spice.vector("elb")
        terminal = [a - b for a, b in zip(ela, elb)]
        result = {
            "times": times,
            "current": current,
            "high": window_average(times, current, *timing.high_window),
            "low": window_average(times, current, *timing.low_window),
            "terminal_high": window_average(times, terminal, *timing.high_window),
        }
        self._monitor("vi")
        self.spice.command("destroy all")
        print(f"V-I run: {result['high'] * 1e6:.3f} uA at {high:.4f} V, {result['low'] * 1e6:.3f} uA at "
              f"{low:.4f} V ({seconds:.1f} s)", flush=True)
        return result

    def compliance_sweep(self, high: float, vdd: float, temp: float) -> tuple[list[float], list[float]]:
        seconds = self._run("compliance_run", compliance_deck(self.header, self.netlist, high), vdd, temp)
        start, stop = ramp_times()
        times = self.spice.vector("time")
        ela, elb = self.spice.vector("ela"), self.spice.vector("elb")
        # ngspice reports the current into the source's positive node, which is ELA
        current = self.spice.vector("vforce#branch")
        volts, amps = [], []
        for moment, a, b, value in zip(times, ela, elb, current):
            if start < moment <= stop:
                volts.append(a - b)
                amps.append(value)
        self._monitor("compliance")
        self.spice.command("destroy all")
        print(f"compliance run: {len(volts)} points of the ramp ({seconds:.1f} s)", flush=True)
        return volts, amps


class ModelRuns:
    """The compiled model in ngspice, at the trim bench's full-scale setting or over all codes."""

    def __init__(self, spice, folder: Path, parameters: ModelParameters, vddl: float, vdd: float):
        self.spice = spice
        self.folder = folder
        self.parameters = parameters
        self.vddl = vddl
        self.vdd = vdd
        self.runs = 0
        _, ends = logic_output_lines([FULL_CODE], HOLD_US, start_ns=START_NS)
        self.window = ((ends[-1] / 1000 - WINDOW_US) * 1e-6, ends[-1] * 1e-9)
        path = folder / "model_fs.sp"
        path.write_text(model_full_scale_deck(parameters, vdd, vddl))
        self.spice.load(path)
        self.trim: int | None = None

    def full_scale(self, trim: int) -> float:
        if not 0 <= trim < (1 << TRIM_BITS):
            raise MeasureError(f"trim code {trim} is out of range")
        for bit in range(TRIM_BITS):
            level = self.vddl if (trim >> bit) & 1 else 0.0
            self.spice.command(f"alter vtrim{bit} dc={level:g}")
        self.spice.command("run")
        current = window_average(self.spice.vector("time"), self.spice.vector("vprobe#branch"), *self.window)
        self.spice.command("destroy all")
        self.runs += 1
        print(f"model run {self.runs}: trim {trim}: {current * 1e6:.3f} uA", flush=True)
        return current

    def transfer(self, trim: int) -> list[float]:
        path = self.folder / "model_transfer.sp"
        path.write_text(model_transfer_deck(self.parameters, self.vdd, self.vddl, trim))
        started = time.monotonic()
        self.spice.load(path)
        self.spice.command("run")
        levels = code_levels(self.spice.vector("time"), self.spice.vector("vprobe#branch"),
                             transfer_windows(self.parameters.pole))
        self.spice.command("destroy all")
        print(f"model transfer: {len(levels)} codes in {time.monotonic() - started:.1f} s", flush=True)
        return [levels[code] for code in range(CODES + 1)]


def check_monitors(monitors: dict[str, float]) -> None:
    """Fail unless every run's res_high_po monitor drew the same current, so all ran at one temperature."""
    if not monitors:
        raise MeasureError("no temperature monitor was read")
    values = list(monitors.values())
    reference = values[0]
    if not all(math.isfinite(value) and value > 0.0 for value in values):
        raise MeasureError("a temperature monitor current is unusable")
    for name, value in monitors.items():
        if abs(value - reference) > 1e-6 * reference:
            raise MeasureError(f"temperature monitor of the {name} run differs by "
                               f"{100 * (value - reference) / reference:.4f}%")


def run_with_spice(figures, title: str) -> int:
    """Run a procedure on one ngspice session; print its figures, or fail with exit status 1."""
    started = time.monotonic()
    spice = None
    try:
        header, netlist, folder, vddl = environment()
        spice = Ngspice(folder / "ngspice.log")
        lines = figures(spice, folder, header, netlist, vddl)
    except (SimulationError, ValueError, OSError) as error:
        print(f"{title} failed: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        if spice is not None:
            spice.close()
    for line in lines:
        print(line, flush=True)
    print(f"{title}: {time.monotonic() - started:.1f} s", flush=True)
    return 0
