"""Outputs of the controller after reset, with floating pins."""

import itertools

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.types import LogicArray

HALF_NS = 25
HELD_CYCLES = 20
RELEASED_CYCLES = 250

# RST_N can float while VDDL is absent, and vddl_ok comes from the VDD-domain detector
RESETS = [
    ("RST_N low", "0", "1"),
    ("VDDL absent", "1", "0"),
    ("RST_N low, VDDL absent", "0", "0"),
    ("RST_N floating, VDDL absent", "Z", "0"),
    ("RST_N unknown, VDDL absent", "X", "0"),
]

# SCLK, CS_N and MOSI float until the master drives them
BUS_LEVELS = [("0", "0", "0"), ("1", "1", "1"), ("X", "X", "X"), ("Z", "Z", "Z"), ("1", "Z", "X")]

# CLK floats too while its source is off
CONDITIONS = [(reset, bus, "running") for reset, bus in itertools.product(RESETS, BUS_LEVELS)]
CONDITIONS += [(reset, (level,) * 3, "floating") for reset, level in itertools.product(RESETS, "XZ")]

OUTPUTS = {"code": 10, "dac_rst": 1, "en": 1, "dir": 1, "armed": 1, "short": 1}


def vector(levels):
    """LogicArray of per-copy levels, copy 0 at the right."""
    return LogicArray("".join(reversed(levels)))


def describe(condition):
    (name, _, _), bus, clock = condition
    return f"{name}, SCLK CS_N MOSI = {' '.join(bus)}, CLK {clock}"


class Watch:
    """Remembers which output of which copy was ever unknown in each phase."""

    def __init__(self, dut):
        self.dut = dut
        self.unknown = set()

    def look(self, phase):
        for name, width in OUTPUTS.items():
            bits = str(getattr(self.dut, name).value)[::-1]
            for copy in range(len(CONDITIONS)):
                value = bits[copy * width:(copy + 1) * width]
                if any(bit not in "01" for bit in value) and (copy, name, phase) not in self.unknown:
                    self.unknown.add((copy, name, phase))
                    print(f"spi_tb: unknown {name} = {value[::-1]} {phase}, {describe(CONDITIONS[copy])}",
                          flush=True)


async def half_cycle(watch, phase):
    """Wait half a CLK period and look at the outputs just before it ends."""
    await Timer(HALF_NS * 1000 - 1, unit="ps")
    if phase:
        await ReadOnly()
        watch.look(phase)
    await Timer(1, unit="ps")


@cocotb.test()
async def outputs_known_after_reset(dut):
    copies = len(CONDITIONS)
    watch = Watch(dut)

    # Hold each copy in its own reset with its pins as the condition sets them
    dut.rst_n.value = vector([reset[1] for reset, _, _ in CONDITIONS])
    dut.vddl_ok.value = vector([reset[2] for reset, _, _ in CONDITIONS])
    for index, pin in enumerate(("sclk", "cs_n", "mosi")):
        getattr(dut, pin).value = vector([bus[index] for _, bus, _ in CONDITIONS])
    floating = [clock == "floating" for _, _, clock in CONDITIONS]

    print(f"spi_tb: {copies} copies held in reset for {HELD_CYCLES} cycles", flush=True)
    for cycle in range(2 * HELD_CYCLES):
        level = "1" if cycle % 2 else "0"
        dut.clk.value = vector(["Z" if off else level for off in floating])
        await half_cycle(watch, "in reset" if cycle >= 2 else None)

    # Release every reset and start every clock, with the bus still floating
    print(f"spi_tb: reset released, {RELEASED_CYCLES} cycles with the bus as it was", flush=True)
    dut.rst_n.value = vector(["1"] * copies)
    dut.vddl_ok.value = vector(["1"] * copies)
    for cycle in range(2 * RELEASED_CYCLES):
        dut.clk.value = vector(["1" if cycle % 2 else "0"] * copies)
        await half_cycle(watch, "after release")

    armed = str(dut.armed.value).count("1")
    print(f"spi_tb: {armed} of {copies} copies armed after the release", flush=True)
    print(f"unknown_outputs = {len(watch.unknown)}", flush=True)
