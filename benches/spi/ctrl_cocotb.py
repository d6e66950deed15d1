"""Frame receiver and sequencer against the reference model."""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from funistim.ctrl_model import (DAC_RESET_CYCLES, GUARD_CYCLES, TIMEOUT_CYCLES, Controller, Outputs, Pins,
                                 encode)

CLK_NS = 50
SHOWN_PER_SCENARIO = 4


def level(handle):
    text = str(handle.value)
    return int(text) if text in ("0", "1") else text


def dut_outputs(dut):
    code = dut.code.value
    return Outputs(code.to_unsigned() if code.is_resolvable else str(code),
                   level(dut.dac_rst), level(dut.en), level(dut.dir), level(dut.armed), level(dut.short))


class Tally:
    """Counts compared cycles, mismatches and broken rules per scenario."""

    def __init__(self):
        self.checks = 0
        self.failures = 0
        self.scenario = "start"
        self.scenario_checks = 0
        self.scenario_failures = 0

    def begin(self, name):
        self.scenario = name
        self.scenario_failures = 0
        self.scenario_checks = self.checks
        print(f"spi_tb: scenario {name}", flush=True)

    def end(self):
        cycles = self.checks - self.scenario_checks
        print(f"spi_tb: scenario {self.scenario} done, {cycles} checks, {self.scenario_failures} failed",
              flush=True)

    def check(self, passed, what):
        self.checks += 1
        if not passed:
            self.failures += 1
            self.scenario_failures += 1
            if self.scenario_failures <= SHOWN_PER_SCENARIO:
                print(f"spi_tb: FAIL in {self.scenario}: {what}", flush=True)


class Rules:
    """Timing rules of the frame interface, read from the DUT outputs alone."""

    def __init__(self, tally):
        self.tally = tally
        self.reset()

    def reset(self):
        self.previous = None
        self.since_release = 0
        self.reset_high = 0
        self.phase = 0
        self.open = GUARD_CYCLES
        self.closed_dir = None
        self.shorts = 0

    def clock(self, reset_n, out, cycle):
        tally = self.tally
        if not reset_n:
            self.reset()
            return
        self.since_release += 1
        previous = self.previous or out

        # Close a pair only when armed, with the code held at 0 during the DAC reset
        if out.en and not out.armed:
            tally.check(False, f"cycle {cycle}: EN high while ARMED is low")
        if out.code and (not out.en or out.dac_rst):
            tally.check(False, f"cycle {cycle}: CODE {out.code} with EN={out.en} DAC_RST={out.dac_rst}")

        # Arm only after the guard from reset
        if out.armed and not previous.armed and self.since_release < GUARD_CYCLES:
            tally.check(False, f"cycle {cycle}: ARMED {self.since_release} cycles after reset")

        # Hold the DAC in reset for its whole interval after each phase start
        if out.en and (not previous.en or (out.dac_rst and not previous.dac_rst)):
            self.reset_high = 0
        if out.dac_rst:
            self.reset_high += 1
        elif previous.dac_rst and out.en:
            tally.check(self.reset_high >= DAC_RESET_CYCLES,
                        f"cycle {cycle}: DAC reset of {self.reset_high} cycles")

        # Keep the opposite pair open for the guard, and end every phase in time
        if out.en and not previous.en:
            if self.closed_dir is not None and out.dir != self.closed_dir:
                tally.check(self.open >= GUARD_CYCLES, f"cycle {cycle}: opposite pair after {self.open} cycles")
            self.phase = 0
        self.phase = self.phase + 1 if out.en else 0
        if self.phase == TIMEOUT_CYCLES + 1:
            tally.check(False, f"cycle {cycle}: phase longer than {TIMEOUT_CYCLES} cycles")
        # Short only when armed and idle after the guard; let go a cycle into a phase, DIR already set
        if out.short and not previous.short:
            self.shorts += 1
            tally.check(out.armed and not out.en and self.open >= GUARD_CYCLES
                        and self.since_release > GUARD_CYCLES,
                        f"cycle {cycle}: SHORT rose {self.open} cycles after EN fell, {self.since_release} after reset, {out}")
        if out.short and previous.short and out.en and previous.en:
            tally.check(False, f"cycle {cycle}: SHORT and EN high together for two cycles")
        if previous.short and not out.short:
            tally.check(out.dir == previous.dir, f"cycle {cycle}: DIR moved as SHORT fell")

        self.open = 0 if out.en else self.open + 1
        if out.en:
            self.closed_dir = out.dir
        self.previous = out


class Bench:
    """Drives the SPI and reset pins, and compares every cycle with the model."""

    def __init__(self, dut):
        self.dut = dut
        self.model = Controller()
        self.tally = Tally()
        self.rules = Rules(self.tally)
        self.cycle = 0

    def drive(self, **levels):
        for name, value in levels.items():
            getattr(self.dut, name).value = value

    async def compare(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            self.cycle += 1
            pins = Pins(rst_n=int(dut.rst_n.value), vddl_ok=int(dut.vddl_ok.value), sclk=int(dut.sclk.value),
                        cs_n=int(dut.cs_n.value), mosi=int(dut.mosi.value))
            expected = self.model.clock(pins)
            await ReadOnly()
            actual = dut_outputs(dut)
            self.tally.check(actual == expected, f"cycle {self.cycle}: DUT {actual} against model {expected}")
            self.rules.clock(pins.rst_n and pins.vddl_ok, actual, self.cycle)

    async def wait(self, cycles):
        await Timer(round(cycles * CLK_NS), unit="ns")

    async def frame(self, word, edges=16, half_ns=100, lead_ns=100, trail_ns=100, gap_cycles=4):
        """One mode-0 frame; MOSI changes while SCLK falls, as a master drives it."""
        bits = [(word >> (15 - index)) & 1 if index < 16 else word & 1 for index in range(edges)]
        self.drive(cs_n=0, mosi=bits[0])
        await Timer(lead_ns, unit="ns")
        for index in range(edges):
            self.drive(sclk=1)
            await Timer(half_ns, unit="ns")
            if index + 1 < edges:
                self.drive(sclk=0, mosi=bits[index + 1])
                await Timer(half_ns, unit="ns")
        self.drive(sclk=0, mosi=0)
        await Timer(trail_ns, unit="ns")
        self.drive(cs_n=1)
        await self.wait(gap_cycles)

    async def send(self, enable, direction, code, **timing):
        await self.frame(encode(enable, direction, code), **timing)

    async def reset(self, cycles=4, pin="rst_n"):
        self.drive(**{pin: 0})
        await self.wait(cycles)
        self.drive(**{pin: 1})

    async def until_armed(self, limit=400):
        for _ in range(limit):
            if self.model.outputs().armed:
                return
            await self.wait(1)


async def scenario(bench, name, steps):
    bench.tally.begin(name)
    await steps(bench)
    bench.tally.end()


async def start_up(bench):
    await bench.reset(10)
    await bench.send(1, 1, 1023)
    await bench.until_armed()
    await bench.wait(30)


async def full_frames(bench):
    for direction, code in [(1, 1), (1, 512), (1, 0x2AA), (1, 0x155), (1, 0)]:
        await bench.send(1, direction, code)
        await bench.wait(20)
    await bench.send(1, 1, 1023, gap_cycles=3)
    await bench.send(1, 1, 300, gap_cycles=3)
    await bench.wait(20)


async def wrong_lengths(bench):
    for edges in (15, 17, 1, 31):
        await bench.send(1, 0, 77, edges=edges)
        await bench.wait(20)
    await bench.send(0, 0, 0)
    await bench.wait(200)
    for edges in (15, 17):
        await bench.send(1, 1, 77, edges=edges)
        await bench.wait(20)


async def slow_clocks(bench):
    for half_ns in (100, 123, 250, 1000):
        await bench.send(1, 1, 7 * half_ns // 10, half_ns=half_ns, lead_ns=half_ns, trail_ns=half_ns)
        await bench.wait(20)
    await bench.send(1, 1, 999, half_ns=150, lead_ns=50, trail_ns=150)
    await bench.wait(20)


async def cs_gaps(bench):
    for gap in (3, 4, 5, 40):
        await bench.send(1, 1, 10 * gap, gap_cycles=gap)
        await bench.send(1, 1, 10 * gap + 1, gap_cycles=gap)
    await bench.wait(20)


async def reversals(bench):
    # Reverse during a phase, then again before and after the guard
    await bench.send(1, 0, 1023)
    await bench.wait(400)
    await bench.send(1, 1, 1023)
    await bench.wait(60)
    await bench.send(1, 0, 500)
    await bench.wait(400)

    # Open with EN = 0, then close the opposite pair inside and after the guard
    await bench.send(0, 0, 0)
    await bench.send(1, 1, 700)
    await bench.wait(400)
    await bench.send(0, 1, 0)
    await bench.wait(GUARD_CYCLES + 10)
    await bench.send(1, 0, 700)
    await bench.wait(40)

    # Reload the same pair inside the guard, and cancel a waiting reversal
    await bench.send(0, 0, 0)
    await bench.send(1, 0, 20)
    await bench.wait(40)
    await bench.send(1, 1, 30)
    await bench.send(0, 1, 30)
    await bench.wait(400)


async def idle_frames(bench):
    await bench.send(0, 1, 1023)
    await bench.wait(20)
    await bench.send(0, 0, 5)
    await bench.wait(200)
    await bench.send(1, 1, 5)
    await bench.wait(20)
    await bench.send(0, 1, 5)
    await bench.wait(200)


async def idle_shorts(bench):
    # Stop and short, then start either pair from the short
    await bench.send(1, 1, 900)
    await bench.wait(40)
    await bench.send(0, 0, 0)
    await bench.wait(GUARD_CYCLES + 20)
    await bench.send(1, 0, 900)
    await bench.wait(40)
    await bench.send(0, 1, 0)
    await bench.wait(GUARD_CYCLES + 20)
    await bench.send(1, 0, 901)
    await bench.wait(40)

    # Stop and restart inside the guard, then a code-0 phase from the short
    await bench.send(0, 0, 0)
    await bench.wait(GUARD_CYCLES // 2)
    await bench.send(1, 0, 3)
    await bench.wait(40)
    await bench.send(0, 0, 0)
    await bench.wait(GUARD_CYCLES + 20)
    await bench.send(1, 1, 0)
    await bench.wait(40)
    await bench.send(1, 1, 5)
    await bench.wait(40)
    await bench.send(0, 0, 0)
    await bench.wait(GUARD_CYCLES + 20)

    # Reset and drop VDDL while shorted
    await bench.reset(3)
    await bench.wait(GUARD_CYCLES + 20)
    await bench.reset(3, "vddl_ok")
    await bench.wait(GUARD_CYCLES + 20)


async def timeouts(bench):
    await bench.send(1, 1, 1023)
    await bench.wait(TIMEOUT_CYCLES + 40)
    await bench.send(1, 0, 1023)
    await bench.wait(300)
    await bench.send(1, 1, 800)
    await bench.wait(TIMEOUT_CYCLES + 300)


async def mid_frame_resets(bench):
    await bench.send(1, 1, 400)
    await bench.wait(20)

    # Reset with RST_N, then drop VDDL, halfway through a frame
    for pin in ("rst_n", "vddl_ok"):
        word = encode(1, 0, 600)
        bench.drive(cs_n=0, mosi=1)
        await Timer(100, unit="ns")
        for index in range(16):
            bench.drive(sclk=1)
            await Timer(100, unit="ns")
            bench.drive(sclk=0, mosi=(word >> (14 - index)) & 1 if index < 15 else 0)
            await Timer(100, unit="ns")
            if index == 7:
                await bench.reset(5, pin)
        bench.drive(cs_n=1)
        await bench.wait(GUARD_CYCLES + 40)
        await bench.send(1, 0, 600)
        await bench.wait(40)

    # Reset in a phase with a frame pending
    await bench.send(1, 1, 600)
    await bench.reset(1)
    await bench.until_armed()
    await bench.wait(40)


async def random_traffic(bench):
    rng = random.Random(20)
    for _ in range(120):
        edges = rng.choice([16, 16, 16, 16, 15, 17])
        half_ns = rng.choice([100, 100, 113, 250])
        gap = rng.choice([3, 4, 10, 60, 200])
        await bench.frame(rng.randrange(1 << 16), edges=edges, half_ns=half_ns, gap_cycles=gap)
        if rng.random() < 0.04:
            await bench.reset(rng.randrange(1, 8), rng.choice(["rst_n", "vddl_ok"]))
    await bench.wait(400)


SCENARIOS = [
    ("start_up", start_up),
    ("full_frames", full_frames),
    ("wrong_lengths", wrong_lengths),
    ("slow_clocks", slow_clocks),
    ("cs_gaps", cs_gaps),
    ("reversals", reversals),
    ("idle_frames", idle_frames),
    ("idle_shorts", idle_shorts),
    ("timeouts", timeouts),
    ("mid_frame_resets", mid_frame_resets),
    ("random_traffic", random_traffic),
]


@cocotb.test()
async def frames_against_model(dut):
    bench = Bench(dut)
    bench.drive(rst_n=0, vddl_ok=1, sclk=0, cs_n=1, mosi=0)
    Clock(dut.clk, CLK_NS, unit="ns").start()

    # Keep every pin change 0.7 ns off the CLK grid, so no edge races the clock
    await Timer(700, unit="ps")
    cocotb.start_soon(bench.compare())

    for name, steps in SCENARIOS:
        await scenario(bench, name, steps)

    print(f"spi_tb: {bench.model.loads} frames loaded in {bench.cycle} cycles, SHORT rose {bench.rules.shorts} times",
          flush=True)
    print(f"checks = {bench.tally.checks}", flush=True)
    print(f"failures = {bench.tally.failures}", flush=True)
